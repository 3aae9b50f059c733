# Record reader tests
import numpy as np
import pytest

from kagami.records import MeasurementError, check_span, read_scalars, read_wave

HEADER = " time            tip             tin            \n"


def write(path, text):
    path.write_text(text)
    return str(path)


def test_wave_columns_by_name(tmp_path):
    path = write(tmp_path / "w.dat", HEADER + " 0.0 1.0 2.0\n 1e-12 1.5 2.5\n")
    wave = read_wave(path, ("time", "tip", "tin"))
    assert np.allclose(wave["tin"], [2.0, 2.5])


def test_probe_and_complex_names(tmp_path):
    # ngspice writes a complex vector as its name twice, for the real and imaginary parts
    path = write(tmp_path / "ac.dat", " frequency v(out) ti ti\n 1e3 0.5 1.0 -2.0\n 1e4 0.4 0.5 -1.0\n")
    wave = read_wave(path, ("frequency", "out", "ti_re", "ti_im"), scale="frequency")
    assert np.allclose(wave["ti_im"], [-2.0, -1.0])


def test_missing_wave_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_wave(str(tmp_path / "none.dat"), ("time",))


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "w.dat", HEADER + " 0.0 1.0 2.0\n 1e-12 1.5 2.5\n")
    with pytest.raises(MeasurementError, match="no column tqp"):
        read_wave(path, ("time", "tip", "tqp"))


@pytest.mark.parametrize("body, reason", [
    (" 0.0 1.0 2.0\n 1e-12 1.5\n", "fields"),
    (" 0.0 1.0 2.0\n 1e-12 1.5 x\n", "unreadable"),
    (" 0.0 1.0 2.0\n 1e-12 nan 2.5\n", "not finite"),
    (" 0.0 1.0 2.0\n -1e-12 1.5 2.5\n", "backwards"),
    (" 0.0 1.0 2.0\n", "fewer than two"),
])
def test_garbled_wave_fails(tmp_path, body, reason):
    path = write(tmp_path / "w.dat", HEADER + body)
    with pytest.raises(MeasurementError, match=reason):
        read_wave(path, ("time", "tip", "tin"))


def test_wrong_scale_fails(tmp_path):
    path = write(tmp_path / "w.dat", " frequency tip\n 1 2\n 2 3\n")
    with pytest.raises(MeasurementError, match="header"):
        read_wave(path, ("time", "tip"))


def test_span_checks(tmp_path):
    wave = {"time": np.array([0.0, 1e-9, 2e-9])}
    check_span(wave, "w.dat", 2e-9)
    with pytest.raises(MeasurementError, match="truncated"):
        check_span(wave, "w.dat", 3e-9)
    with pytest.raises(MeasurementError, match="starts at"):
        check_span({"time": np.array([1e-9, 2e-9])}, "w.dat", 2e-9)


def test_scalars(tmp_path):
    path = write(tmp_path / "s.txt", "f_rf = 2.44E+09\n\nv_avail = 1e-3\n")
    assert read_scalars(path, ("f_rf",)) == {"f_rf": 2.44e9, "v_avail": 1e-3}


@pytest.mark.parametrize("text, reason", [
    ("f_rf = 2.44e9 2.45e9\n", "not a 'name = number'"),
    ("f_rf = fast\n", "not a number"),
    ("f_rf = nan\n", "is nan"),
    ("f_rf = 1\nf_rf = 2\n", "twice"),
    ("v_avail = 1\n", "no f_rf"),
])
def test_garbled_scalars_fail(tmp_path, text, reason):
    path = write(tmp_path / "s.txt", text)
    with pytest.raises(MeasurementError, match=reason):
        read_scalars(path, ("f_rf",))


def test_missing_scalars_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_scalars(str(tmp_path / "none.txt"))
