# Quadrature lock against input level
import os
import sys

from kagami import spectra
from kagami.p1db import quadrature_lock
from kagami.records import MeasurementError, check_span, progress, read_scalars, read_wave, run
from kagami.rx import WAVE, check_operating_point, conversion, tanks

WINDOW = 60e-9
SETTLE = 100e-9


def judge_level(wave, f_rf, label):
    # Judge the last two IF periods of a record, as bench rx analyses them
    time = wave["time"]
    end = time[-1]
    f_if = f_rf - spectra.crossing_frequency(time, tanks(wave)[0], end - WINDOW, end)
    if f_if <= 0:
        raise MeasurementError(f"{label}: RF is not above the LO")
    return quadrature_lock(wave, max(end - 2 / f_if, SETTLE), end, label)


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
