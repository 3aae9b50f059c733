# Power-up study tests: the hold nodes' settling read and the raw files it compares
import numpy as np
import pytest

from kagami.records import MeasurementError
from study.powerup import read_ascii_raw, settling

HOLD = 0.675
RAMP = 1e-9


def write_records(folder, tau, stop=60e-6):
    # The settled off state, and a power-up record in which every hold node rises as 1 - exp(-t / tau)
    off = folder / "off.dat"
    off.write_text(" vdd gi gq bi bq\n 1.14 " + " ".join([f"{HOLD}"] * 4) + "\n")
    time = np.linspace(0.0, stop, 60001)
    rise = HOLD * (1 - np.exp(-np.maximum(time - RAMP, 0.0) / tau))
    rows = "\n".join(" ".join(f"{value:.9e}" for value in (point,) + (level,) * 4)
                     for point, level in zip(time, rise))
    hold = folder / "hold.dat"
    hold.write_text(" time gi gq bi bq\n" + rows + "\n")
    return str(off), str(hold)


def test_settling_reads_the_last_exit_from_the_band(tmp_path):
    tau = 5e-6
    settled = settling(*write_records(tmp_path, tau), RAMP, 5e-3)
    print(settled)
    expected = tau * np.log(HOLD / 5e-3)
    for value in settled.values():
        assert value == pytest.approx(expected, abs=2e-9)


def test_unsettled_record_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="at the end of the run"):
        settling(*write_records(tmp_path, 20e-6), RAMP, 5e-3)


def test_truncated_raw_is_refused(tmp_path):
    raw = tmp_path / "state.raw"
    raw.write_text("Title: t\nDate: none\nPlotname: p\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
                   "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n0\t0\n\t0.5\n1\t1e-9\n")
    with pytest.raises(MeasurementError, match="fields"):
        read_ascii_raw(str(raw))
    raw.write_text(raw.read_text() + "\t0.6\n")
    assert read_ascii_raw(str(raw)) == {"time": 1e-9, "v(a)": 0.6}
