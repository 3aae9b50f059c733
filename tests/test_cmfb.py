# Common-mode loop stability bench tests
import math
import os

import numpy as np
import pytest

from kagami import cmfb
from kagami.records import MeasurementError
from synthetic import parse_figures, run_module

FREQUENCY = np.logspace(2, 10, 8 * 50 + 1)


def loop(dc_gain, poles, frequency=FREQUENCY):
    # Loop gain with real poles in Hz, positive at DC
    s = 2j * np.pi * frequency
    gain = dc_gain * np.ones_like(s)
    for pole in poles:
        gain = gain / (1 + s / (2 * np.pi * pole))
    return gain


def exact_margin(dc_gain, poles):
    # Bisect |T| = 1 on a log scale for the reference answer
    low, high = 1.0, 1e11
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(dc_gain, poles, np.array([middle]))[0]) > 1:
            low = middle
        else:
            high = middle
    phase = -sum(math.degrees(math.atan(low / pole)) for pole in poles)
    return 180 + phase, low


def write_case(folder, loop_i, loop_q, complex_columns=False):
    path = os.path.join(folder, "cmfb.dat")
    if complex_columns:
        header = " frequency ti ti tq tq\n"
    else:
        header = " frequency ti_re ti_im tq_re tq_im\n"
    data = np.column_stack((FREQUENCY, loop_i.real, loop_i.imag, loop_q.real, loop_q.imag))
    with open(path, "w") as handle:
        handle.write(header)
        np.savetxt(handle, data, fmt="% .8e")


def test_two_pole_margin(tmp_path):
    poles = (1e4, 30e6)
    write_case(str(tmp_path), loop(1000, poles), loop(1000, poles), complex_columns=True)
    figures = cmfb.measure(str(tmp_path))
    pm, ugf = exact_margin(1000, poles)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.2)
    assert figures["ugf_i_mhz"] == pytest.approx(ugf / 1e6, rel=0.01)


@pytest.mark.parametrize("slow_loop", ["i", "q"])
def test_lesser_margin_in_both_orders(tmp_path, slow_loop):
    steady = loop(1000, (1e4, 100e6))
    marginal = loop(1000, (1e4, 12e6))
    loops = {"i": steady, "q": steady, slow_loop: marginal}
    write_case(str(tmp_path), loops["i"], loops["q"])
    figures = cmfb.measure(str(tmp_path))
    pm, _ = exact_margin(1000, (1e4, 12e6))
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.2)
    assert figures[f"pm_{slow_loop}_deg"] == pytest.approx(pm, abs=0.2)
    other = "q" if slow_loop == "i" else "i"
    assert figures[f"pm_{other}_deg"] > pm + 20


def test_phase_past_minus_180_gives_negative_margin(tmp_path):
    # Three poles put the phase past -180 degrees before unity gain, so the margin must read negative
    poles = (1e4, 1e6, 2e6)
    write_case(str(tmp_path), loop(1e4, poles), loop(1e4, poles))
    figures = cmfb.measure(str(tmp_path))
    pm, _ = exact_margin(1e4, poles)
    assert pm < 0
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.5)


def test_wrong_feedback_sign_fails(tmp_path):
    # T = -1000 / ((1 + s/w1)(1 + s/w2)) once read 252 degrees of margin
    poles = (1e4, 30e6)
    write_case(str(tmp_path), loop(1000, poles), -loop(1000, poles))
    with pytest.raises(MeasurementError, match="loop Q.*not positive"):
        cmfb.measure(str(tmp_path))


def test_dc_gain_known(tmp_path):
    poles = (1e4, 30e6)
    write_case(str(tmp_path), loop(1000, poles), loop(1000, poles))
    figures = cmfb.measure(str(tmp_path))
    expected = 20 * math.log10(abs(loop(1000, poles, FREQUENCY[:1])[0]))
    assert expected == pytest.approx(60.0, abs=0.01)
    assert figures["loop_gain_db"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("weak_loop", ["i", "q"])
def test_lesser_dc_gain_in_both_orders(tmp_path, weak_loop):
    poles = (1e4, 30e6)
    loops = {"i": loop(1000, poles), "q": loop(1000, poles), weak_loop: loop(20, (1e4 * 50, 30e6))}
    write_case(str(tmp_path), loops["i"], loops["q"])
    figures = cmfb.measure(str(tmp_path))
    assert figures["loop_gain_db"] == pytest.approx(20 * math.log10(20), abs=0.01)
    assert figures[f"loop_gain_{weak_loop}_db"] == pytest.approx(figures["loop_gain_db"])
    other = "q" if weak_loop == "i" else "i"
    assert figures[f"loop_gain_{other}_db"] == pytest.approx(60.0, abs=0.01)


def test_no_unity_crossing_fails(tmp_path):
    write_case(str(tmp_path), loop(0.5, (1e4,)), loop(1000, (1e4, 30e6)))
    with pytest.raises(MeasurementError, match="never crosses 1"):
        cmfb.measure(str(tmp_path))


def test_gain_above_one_everywhere_fails(tmp_path):
    write_case(str(tmp_path), loop(1000, (1e4, 30e6)), loop(1e9, (1e4,)))
    with pytest.raises(MeasurementError, match="never crosses 1"):
        cmfb.measure(str(tmp_path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        cmfb.measure(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    write_case(str(tmp_path), loop(1000, (1e4, 30e6)), loop(1000, (1e4, 30e6)))
    with open(os.path.join(tmp_path, "cmfb.dat"), "a") as handle:
        handle.write(" 2e10 0.1 0.2\n")
    with pytest.raises(MeasurementError, match="fields"):
        cmfb.measure(str(tmp_path))


def test_module_run(tmp_path):
    poles = (1e4, 30e6)
    write_case(str(tmp_path), loop(1000, poles), loop(1000, poles))
    result = run_module("kagami.cmfb", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["pm_deg", "pm_i_deg", "pm_q_deg", "ugf_i_mhz", "ugf_q_mhz",
                             "loop_gain_db", "loop_gain_i_db", "loop_gain_q_db"]
    assert figures["pm_deg"] == pytest.approx(exact_margin(1000, poles)[0], abs=0.2)
