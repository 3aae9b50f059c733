# Input compression bench
import math
import os
import sys

import numpy as np

from kagami import spectra
from kagami.records import MeasurementError, check_span, progress, read_scalars, read_wave, run
from kagami.rx import LOCK_SPREAD, WAVE, analysed_window, check_operating_point, conversion, tanks

Z0 = 50.0
POWER_TOLERANCE_DB = 0.1
COMPRESSION_DB = 1.0


def available_dbm(v_avail):
    # EMF/2 across a matched 50 ohm load
    return 10 * math.log10(v_avail ** 2 / (2 * Z0) / 1e-3)


def quadrature_lock(wave, start, stop, label):
    # Call a window locked when both tanks keep one frequency, as bench rx asks, and Q lags I in every
    # cycle. A strong tone swings the phase within each IF period, so a single cycle outside -180 to
    # 0 degrees is a slipped cycle.
    time = wave["time"]
    tank_i, tank_q = tanks(wave)
    f_i = spectra.crossing_frequency(time, tank_i, start, stop)
    f_q = spectra.crossing_frequency(time, tank_q, start, stop)
    _, _, phase = spectra.cycle_phases(time, tank_i, tank_q, start, stop)
    known = phase[~np.isnan(phase)]
    if len(known) < 2:
        raise MeasurementError(f"{label}: fewer than two cycles with a phase")
    mean = spectra.circular_mean(known)
    locked = (abs(f_q - f_i) <= LOCK_SPREAD * f_i and len(known) == len(phase)
              and bool(np.all((known > -180) & (known < 0))))
    progress(f"{label}: window {start * 1e9:.1f} to {stop * 1e9:.1f} ns, I tank {f_i / 1e6:.3f} MHz, "
             f"Q tank {f_q / 1e6:.3f} MHz, phase mean {mean:.1f} deg, cycles from {known.min():.1f} "
             f"to {known.max():.1f} deg, {'locked' if locked else 'not locked'}")
    return {"f_i_mhz": f_i / 1e6, "f_q_mhz": f_q / 1e6, "phase_mean_deg": mean,
            "phase_least_deg": float(known.min()), "phase_most_deg": float(known.max()), "locked": int(locked)}


def compression_bound(levels):
    # Walk up from the reference; the first level that lost the lock or fell by 1 dB ends the bound
    levels = sorted(levels, key=lambda level: level["p_dbm"])
    reference = levels[0]
    if not reference["locked"]:
        raise MeasurementError(f"the reference level {reference['p_dbm']:g} dBm is not locked")
    bound = reference["p_dbm"]
    ended = None
    for level in levels[1:]:
        if not level["locked"]:
            ended = f"lock lost at {level['p_dbm']:g} dBm"
            break
        fall = reference["gain"] - level["gain"]
        if fall >= COMPRESSION_DB:
            ended = f"gain {fall:.2f} dB under the reference at {level['p_dbm']:g} dBm"
            break
        bound = level["p_dbm"]
    lost = [level["p_dbm"] for level in levels if not level["locked"]]
    return {
        "bound": bound, "ended": ended or f"every level up to {levels[-1]['p_dbm']:g} dBm within 1 dB and locked",
        "lost": min(lost) if lost else None, "small_signal": reference["gain"],
    }


def measure(folder):
    scalar_path = os.path.join(folder, "p1db.txt")
    scalars = read_scalars(scalar_path, ("levels", "f_rf", "t_stop"))
    count = scalars["levels"]
    if count != round(count) or count < 2:
        raise MeasurementError(f"{scalar_path}: levels must be a count of two or more")
    keys = ("p_dbm", "v_avail", "t_step", "t_settled", "t_end")
    for index in range(int(count)):
        for key in keys:
            if f"{key}_{index}" not in scalars:
                raise MeasurementError(f"{scalar_path}: no {key}_{index}")

    wave_path = os.path.join(folder, "p1db.dat")
    progress(f"p1db: reading {wave_path}")
    wave = read_wave(wave_path, WAVE)
    check_span(wave, wave_path, scalars["t_stop"])
    check_operating_point(wave, wave_path)

    levels = []
    for index in range(int(count)):
        p_dbm, v_avail, step, settled, end = (scalars[f"{key}_{index}"] for key in keys)
        label = f"p1db level {index} at {p_dbm:g} dBm"
        if v_avail <= 0 or abs(available_dbm(v_avail) - p_dbm) > POWER_TOLERANCE_DB:
            raise MeasurementError(
                f"{scalar_path}: v_avail_{index} = {v_avail:g} V is not the available voltage of {p_dbm:g} dBm")
        if not step <= settled < end <= scalars["t_stop"]:
            raise MeasurementError(f"{scalar_path}: level {index} times {step:g}, {settled:g}, {end:g} s out of order")

        # Cut the record at the level's end, so that its last two IF periods are the level's own
        kept = wave["time"] <= end * (1 + 1e-9)
        part = {name: values[kept] for name, values in wave.items()}
        start, stop, f_if = analysed_window(part, scalars["f_rf"], label)
        if start < settled:
            raise MeasurementError(
                f"{label}: two IF periods at {f_if / 1e6:.3f} MHz reach back to {start * 1e9:.2f} ns, "
                f"before the level settles at {settled * 1e9:.2f} ns")
        judged = quadrature_lock(part, start, stop, label)
        level = {"p_dbm": p_dbm, "locked": judged["locked"]}
        if judged["locked"]:
            level["gain"] = conversion(part, scalars["f_rf"], v_avail, label)["gain"]
        else:
            progress(f"{label}: lock lost, no gain taken")
        levels.append(level)

    if len({level["p_dbm"] for level in levels}) != len(levels):
        raise MeasurementError(f"{scalar_path}: two levels at one power")
    found = compression_bound(levels)
    progress(f"p1db: small-signal gain {found['small_signal']:.2f} dB, {found['ended']}")

    # Print the highest level that keeps the gain within 1 dB and the lock held. The receiver loses
    # its quadrature lock before the gain falls by 1 dB, so this is a lower bound of the input P1dB.
    progress(f"p1db: ip1db_dbm {found['bound']:g} dBm is a lower bound of the input P1dB, the highest "
             "level with the gain within 1 dB of the reference and the quadrature lock held")
    figures = {"ip1db_dbm": found["bound"], "small_signal_gain_db": found["small_signal"]}
    if found["lost"] is None:
        top = max(level["p_dbm"] for level in levels)
        progress(f"p1db: lock loss not reached, the lock held at every level up to {top:g} dBm, "
                 "so lock_lost_dbm is not printed")
    else:
        progress(f"p1db: lock first lost at {found['lost']:g} dBm")
        figures["lock_lost_dbm"] = found["lost"]
    return figures


if __name__ == "__main__":
    sys.exit(run("p1db", measure))
