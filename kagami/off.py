# Off-current bench
import os
import sys

import numpy as np

from kagami import spectra
from kagami.records import MeasurementError, check_span, progress, read_scalars, read_wave, run

WAVE = ("time", "idd", "icm", "iref", "en", "vdd")
EN_LOW = 0.1
SETTLE_SPREAD = 0.05
SETTLE_FLOOR = 0.05e-6


def settled_mean(time, values, name, path):
    # Average the last half of the record and require the last quarter to agree
    end = time[-1]
    late = spectra.mean(time, values, end / 2, end)
    last = spectra.mean(time, values, 3 * end / 4, end)
    if abs(last - late) > max(SETTLE_SPREAD * abs(late), SETTLE_FLOOR):
        raise MeasurementError(
            f"{path}: {name} is still moving, {late * 1e6:.3f} uA over the last half, "
            f"{last * 1e6:.3f} uA over the last quarter")
    return late


def measure(folder):
    scalar_path = os.path.join(folder, "off.txt")
    wave_path = os.path.join(folder, "off.dat")
    scalars = read_scalars(scalar_path, ("t_stop",))
    progress(f"off: reading {wave_path}")
    wave = read_wave(wave_path, WAVE)
    check_span(wave, wave_path, scalars["t_stop"])
    time = wave["time"]

    # Check that en stayed low over the whole record
    highest = float(np.max(wave["en"] / wave["vdd"]))
    if highest > EN_LOW:
        raise MeasurementError(f"{wave_path}: en reaches {highest * 100:.1f} percent of vdd, the receiver is not off")

    supply = settled_mean(time, wave["idd"], "idd", wave_path)
    reference = settled_mean(time, wave["icm"], "icm", wave_path)
    bias = settled_mean(time, wave["iref"], "iref", wave_path)
    if supply < 0:
        raise MeasurementError(f"{wave_path}: vdd current is {supply * 1e6:.3f} uA, flowing back into the supply")

    # The reference's own current into iref is left out of the off current
    total = supply + abs(reference)
    progress(f"off: {supply * 1e6:.3f} uA from vdd, {reference * 1e6:.3f} uA from vcmref, "
             f"{bias * 1e6:.3f} uA into iref (not counted)")
    return {
        "off_current_ua": total * 1e6,
        "off_vdd_ua": supply * 1e6,
        "off_vcmref_ua": reference * 1e6,
        "off_iref_ua": bias * 1e6,
    }


if __name__ == "__main__":
    sys.exit(run("off", measure))
