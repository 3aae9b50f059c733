# Off-current bench tests
import os

import numpy as np
import pytest

from kagami import off
from kagami.records import MeasurementError
from synthetic import VDD, parse_figures, run_module, time_grid, write_scalars, write_wave

STOP = 400e-9


def write_case(folder, idd=1.5e-6, icm=0.2e-6, iref=50e-6, en=0.0, drift=0.0):
    time = time_grid(STOP, step=1e-9)
    ramp = drift * time / STOP
    columns = {"time": time, "idd": idd + ramp, "icm": np.full_like(time, icm),
               "iref": np.full_like(time, iref), "en": np.full_like(time, en), "vdd": np.full_like(time, VDD)}
    write_wave(os.path.join(folder, "off.dat"), columns)
    write_scalars(os.path.join(folder, "off.txt"), {"t_stop": STOP})


def test_known_currents(tmp_path):
    write_case(str(tmp_path))
    figures = off.measure(str(tmp_path))
    assert figures["off_current_ua"] == pytest.approx(1.7, rel=1e-6)
    assert figures["off_vdd_ua"] == pytest.approx(1.5, rel=1e-6)
    assert figures["off_vcmref_ua"] == pytest.approx(0.2, rel=1e-6)
    assert figures["off_iref_ua"] == pytest.approx(50.0, rel=1e-6)


@pytest.mark.parametrize("icm", [0.8e-6, -0.8e-6])
def test_vcmref_current_counts_either_way(tmp_path, icm):
    # Current pushed back into the reference is drawn through the IP all the same
    write_case(str(tmp_path), idd=0.5e-6, icm=icm)
    assert off.measure(str(tmp_path))["off_current_ua"] == pytest.approx(1.3, rel=1e-6)


def test_iref_is_not_counted(tmp_path):
    write_case(str(tmp_path), iref=80e-6)
    assert off.measure(str(tmp_path))["off_current_ua"] == pytest.approx(1.7, rel=1e-6)


def test_enable_high_fails(tmp_path):
    write_case(str(tmp_path), en=VDD)
    with pytest.raises(MeasurementError, match="not off"):
        off.measure(str(tmp_path))


def test_drifting_current_fails(tmp_path):
    write_case(str(tmp_path), drift=2e-6)
    with pytest.raises(MeasurementError, match="still moving"):
        off.measure(str(tmp_path))


def test_reverse_supply_current_fails(tmp_path):
    write_case(str(tmp_path), idd=-1e-6)
    with pytest.raises(MeasurementError, match="back into the supply"):
        off.measure(str(tmp_path))


def test_truncated_record_fails(tmp_path):
    write_case(str(tmp_path))
    write_scalars(os.path.join(tmp_path, "off.txt"), {"t_stop": 2 * STOP})
    with pytest.raises(MeasurementError, match="truncated"):
        off.measure(str(tmp_path))


def test_missing_column_fails(tmp_path):
    time = time_grid(STOP, step=1e-9)
    write_wave(os.path.join(tmp_path, "off.dat"), {"time": time, "idd": np.full_like(time, 1e-6)})
    write_scalars(os.path.join(tmp_path, "off.txt"), {"t_stop": STOP})
    with pytest.raises(MeasurementError, match="no column icm"):
        off.measure(str(tmp_path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        off.measure(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    write_case(str(tmp_path))
    with open(os.path.join(tmp_path, "off.dat"), "a") as handle:
        handle.write(" 5e-7 1e-6 nonsense 5e-5 0 1.2\n")
    with pytest.raises(MeasurementError):
        off.measure(str(tmp_path))


def test_module_run(tmp_path):
    write_case(str(tmp_path))
    result = run_module("kagami.off", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["off_current_ua", "off_vdd_ua", "off_vcmref_ua", "off_iref_ua"]
    assert figures["off_current_ua"] == pytest.approx(1.7, rel=1e-6)


def test_module_run_fails_on_error(tmp_path):
    write_case(str(tmp_path), en=VDD)
    result = run_module("kagami.off", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
