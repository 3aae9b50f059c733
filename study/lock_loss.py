# Quadrature lock against input level
import os
import sys

import numpy as np

from kagami import spectra
from kagami.records import MeasurementError, check_span, progress, read_scalars, read_wave, run
from kagami.rx import LOCK_SPREAD, WAVE, check_operating_point, conversion, tanks

WINDOW = 60e-9
SETTLE = 100e-9


def judge_level(wave, f_rf, label):
    # Call a level locked when both tanks keep one frequency over the last two IF periods, as bench rx asks,
    # and Q lags I in every cycle. A strong tone swings the phase within each IF period, so a single
    # cycle outside -180 to 0 degrees is a slipped cycle.
    time = wave["time"]
    end = time[-1]
    tank_i, tank_q = tanks(wave)
    f_if = f_rf - spectra.crossing_frequency(time, tank_i, end - WINDOW, end)
    if f_if <= 0:
        raise MeasurementError(f"{label}: RF is not above the LO")
    start = max(end - 2 / f_if, SETTLE)
    f_i = spectra.crossing_frequency(time, tank_i, start, end)
    f_q = spectra.crossing_frequency(time, tank_q, start, end)
    _, _, phase = spectra.cycle_phases(time, tank_i, tank_q, start, end)
    known = phase[~np.isnan(phase)]
    if len(known) < 2:
        raise MeasurementError(f"{label}: fewer than two cycles with a phase")
    mean = spectra.circular_mean(known)
    locked = abs(f_q - f_i) <= LOCK_SPREAD * f_i and len(known) == len(phase) and bool(np.all((known > -180) & (known < 0)))
    progress(f"{label}: window {start * 1e9:.1f} to {end * 1e9:.1f} ns, I tank {f_i / 1e6:.3f} MHz, "
             f"Q tank {f_q / 1e6:.3f} MHz, phase mean {mean:.1f} deg, cycles from {known.min():.1f} "
             f"to {known.max():.1f} deg, {'locked' if locked else 'not locked'}")
    return {"f_i_mhz": f_i / 1e6, "f_q_mhz": f_q / 1e6, "phase_mean_deg": mean,
            "phase_least_deg": float(known.min()), "phase_most_deg": float(known.max()), "locked": int(locked)}


def measure(folder):
    scalar_path = os.path.join(folder, "p1db.txt")
    scalars = read_scalars(scalar_path, ("runs", "t_stop"))
    figures = {}
    lost = None
    for index in range(int(scalars["runs"])):
        level = scalars[f"p_dbm_{index}"]
        label = f"lock_loss run {index} at {level:g} dBm"
        wave_path = os.path.join(folder, f"p1db_{index}.dat")
        progress(f"lock_loss: reading {wave_path}")
        wave = read_wave(wave_path, WAVE)
        check_span(wave, wave_path, scalars["t_stop"])
        check_operating_point(wave, wave_path)
        judged = judge_level(wave, scalars[f"f_rf_{index}"], label)
        figures[f"p_dbm_{index}"] = level
        figures.update({f"{name}_{index}": value for name, value in judged.items()})

        # Take the gain where the record is still coherent
        try:
            result = conversion(wave, scalars[f"f_rf_{index}"], scalars[f"v_avail_{index}"], label)
            figures[f"gain_db_{index}"] = result["gain"]
        except MeasurementError as error:
            progress(f"{label}: no gain, {error}")
        if not judged["locked"] and lost is None:
            lost = level
    if lost is None:
        raise MeasurementError(f"lock held at every level up to {level:g} dBm")
    figures["lock_lost_dbm"] = lost
    progress(f"lock_loss: lock first lost at {lost:g} dBm")
    return figures


if __name__ == "__main__":
    sys.exit(run("lock_loss", measure))
