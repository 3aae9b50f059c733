# Input compression bench tests
import math
import os

import numpy as np
import pytest

from kagami import p1db
from kagami.records import MeasurementError
from synthetic import (F_RF, parse_figures, receiver, run_module, time_grid, write_scalars, write_wave)

POWERS = (-45.0, -36.0, -30.0, -27.0, -24.0)
KNEE = 19.65e-3
STOP = 160e-9
TWO_OVER_PI_DB = 20 * math.log10(2 / math.pi)


def available(p_dbm):
    return math.sqrt(10 ** (p_dbm / 10) * 1e-3 * 100)


def gain_db(p_dbm, knee):
    # Soft compression of the IF amplitude, 1/sqrt(1 + (v/knee)^2)
    return TWO_OVER_PI_DB - 10 * math.log10(1 + (available(p_dbm) / knee) ** 2)


def write_case(folder, powers=POWERS, knee=KNEE, first=0, emf=False):
    time = time_grid(STOP)
    scalars = {"runs": len(powers)}
    for index, p_dbm in enumerate(powers, first):
        v_avail = available(p_dbm)
        scale = 10 ** ((gain_db(p_dbm, knee) - TWO_OVER_PI_DB) / 20)
        columns = receiver(time, v_avail=v_avail, gain_i=scale, gain_q=scale)
        write_wave(os.path.join(folder, f"p1db_{index}.dat"), columns)
        scalars.update({f"p_dbm_{index}": p_dbm, f"f_rf_{index}": F_RF,
                        f"v_avail_{index}": 2 * v_avail if emf else v_avail})
    write_scalars(os.path.join(folder, "p1db.txt"), scalars)


def interpolated_p1db(powers, knee):
    # What linear interpolation in dB between the runs must return
    gains = [gain_db(p_dbm, knee) for p_dbm in sorted(powers)]
    target = gains[0] - 1
    for index in range(1, len(gains)):
        if gains[index] <= target:
            low, high = sorted(powers)[index - 1], sorted(powers)[index]
            return low + (gains[index - 1] - target) / (gains[index - 1] - gains[index]) * (high - low)
    raise AssertionError("no compression in the synthetic case")


def test_known_compression_point(tmp_path):
    write_case(str(tmp_path))
    figures = p1db.measure(str(tmp_path))
    assert figures["ip1db_dbm"] == pytest.approx(interpolated_p1db(POWERS, KNEE), abs=0.05)
    assert figures["ip1db_dbm"] == pytest.approx(-30.0, abs=0.5)
    assert figures["small_signal_gain_db"] == pytest.approx(gain_db(-45.0, KNEE), abs=0.02)


def test_reference_is_lowest_amplitude_in_any_order(tmp_path):
    write_case(str(tmp_path), powers=tuple(reversed(POWERS)), first=1)
    figures = p1db.measure(str(tmp_path))
    assert figures["ip1db_dbm"] == pytest.approx(interpolated_p1db(POWERS, KNEE), abs=0.05)


def test_no_compression_fails(tmp_path):
    write_case(str(tmp_path), knee=1.0)
    with pytest.raises(MeasurementError, match="no compression"):
        p1db.measure(str(tmp_path))


def test_emf_as_available_voltage_fails(tmp_path):
    write_case(str(tmp_path), emf=True)
    with pytest.raises(MeasurementError, match="not the available voltage"):
        p1db.measure(str(tmp_path))


def test_missing_run_fails(tmp_path):
    write_case(str(tmp_path))
    os.remove(os.path.join(tmp_path, "p1db_3.dat"))
    with pytest.raises(MeasurementError, match="missing file"):
        p1db.measure(str(tmp_path))


def test_missing_scalar_fails(tmp_path):
    write_case(str(tmp_path))
    path = os.path.join(tmp_path, "p1db.txt")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("f_rf_2 ")]
    with open(path, "w") as handle:
        handle.writelines(lines)
    with pytest.raises(MeasurementError, match="no f_rf_2"):
        p1db.measure(str(tmp_path))


def test_module_run(tmp_path):
    write_case(str(tmp_path))
    result = run_module("kagami.p1db", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["ip1db_dbm"] == pytest.approx(interpolated_p1db(POWERS, KNEE), abs=0.05)
    assert np.isfinite(figures["small_signal_gain_db"])
