# Input compression bench
import math
import os
import sys

import numpy as np

from kagami.records import MeasurementError, check_span, progress, read_scalars, read_wave, run
from kagami.rx import WAVE, check_operating_point, conversion

Z0 = 50.0
POWER_TOLERANCE_DB = 0.1
COMPRESSION_DB = 1.0


def available_dbm(v_avail):
    # EMF/2 across a matched 50 ohm load
    return 10 * math.log10(v_avail ** 2 / (2 * Z0) / 1e-3)


def run_indices(scalars, path):
    count = scalars.get("runs")
    if count is None or count != round(count) or count < 2:
        raise MeasurementError(f"{path}: runs must be a count of two or more")
    for first in (0, 1):
        indices = range(first, first + int(count))
        if all(f"p_dbm_{index}" in scalars for index in indices):
            return indices
    raise MeasurementError(f"{path}: p_dbm_K missing for some of the {int(count)} runs")


def compression_point(powers, gains):
    # Interpolate in dB between the last point above and the first point at or under the reference less 1 dB
    order = np.argsort(powers)
    powers = np.asarray(powers)[order]
    gains = np.asarray(gains)[order]
    target = gains[0] - COMPRESSION_DB
    below = np.nonzero(gains <= target)[0]
    if len(below) == 0:
        raise MeasurementError(
            f"no compression: gain falls at most {gains[0] - gains.min():.2f} dB up to {powers[-1]:.1f} dBm")
    index = below[0]
    fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
    return float(powers[index - 1] + fraction * (powers[index] - powers[index - 1])), float(gains[0])


def measure(folder):
    scalar_path = os.path.join(folder, "p1db.txt")
    scalars = read_scalars(scalar_path, ("runs",))
    powers, gains = [], []
    for index in run_indices(scalars, scalar_path):
        keys = (f"p_dbm_{index}", f"f_rf_{index}", f"v_avail_{index}")
        for key in keys:
            if key not in scalars:
                raise MeasurementError(f"{scalar_path}: no {key}")
        p_dbm, f_rf, v_avail = (scalars[key] for key in keys)
        if v_avail <= 0 or abs(available_dbm(v_avail) - p_dbm) > POWER_TOLERANCE_DB:
            raise MeasurementError(
                f"{scalar_path}: v_avail_{index} = {v_avail:g} V is not the available voltage of {p_dbm:g} dBm")
        wave_path = os.path.join(folder, f"p1db_{index}.dat")
        progress(f"p1db: reading {wave_path}")
        wave = read_wave(wave_path, WAVE)
        check_span(wave, wave_path, scalars.get(f"t_stop_{index}", scalars.get("t_stop")))
        check_operating_point(wave, wave_path)
        result = conversion(wave, f_rf, v_avail, f"p1db run {index} at {p_dbm:g} dBm")
        powers.append(p_dbm)
        gains.append(result["gain"])
    if len(set(powers)) != len(powers):
        raise MeasurementError(f"{scalar_path}: two runs at one power")
    ip1db, small_signal = compression_point(powers, gains)
    progress(f"p1db: small-signal gain {small_signal:.2f} dB, 1 dB down at {ip1db:.2f} dBm")
    return {"ip1db_dbm": ip1db, "small_signal_gain_db": small_signal}


if __name__ == "__main__":
    sys.exit(run("p1db", measure))
