# Input compression bench tests
import math
import os

import numpy as np
import pytest

from kagami import p1db
from kagami.records import MeasurementError
from synthetic import F_LO, F_RF, parse_figures, receiver, run_module, time_grid, write_scalars, write_wave

LEVELS = (-50.0, -30.0, -24.0, -20.0, -19.0, -18.0)
FIRST_SETTLE = 60e-9
SETTLE = 20e-9
# Two periods of the synthetic 19.7 MHz IF and a little more
HOLD = 105e-9
TWO_OVER_PI_DB = 20 * math.log10(2 / math.pi)
SLIP = 5e6


def available(p_dbm):
    return math.sqrt(10 ** (p_dbm / 10) * 1e-3 * 100)


def level_times(count):
    # Step time, settled time and end of each level's hold, the first one from power-up
    times = []
    end = 0.0
    for index in range(count):
        step = end
        settle = FIRST_SETTLE if index == 0 else SETTLE
        end = step + settle + HOLD
        times.append((step, step + settle, end))
    return times


def write_case(folder, levels=LEVELS, falls=None, unlocked=(), emf=False, garble=None):
    # Each level holds its own tone amplitude and gain; an unlocked level runs tank Q 5 MHz off tank I
    falls = falls or {}
    times = level_times(len(levels))
    columns = receiver(time_grid(times[-1][2], step=8e-12), v_avail=1.0)
    time = columns["time"]
    scale = np.zeros_like(time)
    for (step, _, end), p_dbm in zip(times, levels):
        inside = (time >= step) & (time <= end)
        scale[inside] = available(p_dbm) * 10 ** (-falls.get(p_dbm, 0.0) / 20)
        if p_dbm in unlocked:
            tank_q = 0.6 * np.cos(2 * np.pi * (F_LO + SLIP) * time[inside] - np.pi / 2)
            columns["tqp"][inside] = 1.0 + tank_q / 2
            columns["tqn"][inside] = 1.0 - tank_q / 2
    for positive, negative in (("ifip", "ifin"), ("ifqp", "ifqn")):
        common = (columns[positive] + columns[negative]) / 2
        output = (columns[positive] - columns[negative]) * scale
        columns[positive], columns[negative] = common + output / 2, common - output / 2
    write_wave(os.path.join(folder, "p1db.dat"), columns)

    scalars = {"f_rf": F_RF, "levels": len(levels), "t_stop": times[-1][2]}
    for index, (p_dbm, (step, settled, end)) in enumerate(zip(levels, times)):
        v_avail = available(p_dbm)
        scalars.update({f"p_dbm_{index}": p_dbm, f"v_avail_{index}": 2 * v_avail if emf else v_avail,
                        f"t_step_{index}": step, f"t_settled_{index}": settled, f"t_end_{index}": end})
    write_scalars(os.path.join(folder, "p1db.txt"), scalars)


def edit_lines(folder, name, edit):
    # Rewrite one file of a case through edit(lines) -> lines
    path = os.path.join(folder, name)
    with open(path) as handle:
        lines = handle.readlines()
    with open(path, "w") as handle:
        handle.writelines(edit(lines))


def test_known_curve_with_compression_and_lock_loss(tmp_path):
    # 1.2 dB down at -20 dBm while still locked, lock lost from -19 dBm
    write_case(str(tmp_path), falls={-30.0: 0.2, -24.0: 0.6, -20.0: 1.2, -19.0: 1.5, -18.0: 2.0},
               unlocked=(-19.0, -18.0))
    figures = p1db.measure(str(tmp_path))
    print(figures)
    assert figures["ip1db_dbm"] == -24.0
    assert figures["lock_lost_dbm"] == -19.0
    assert figures["small_signal_gain_db"] == pytest.approx(TWO_OVER_PI_DB, abs=0.02)


def test_lock_loss_caps_the_bound_within_one_db(tmp_path):
    write_case(str(tmp_path), falls={-19.0: 0.3, -18.0: 0.4}, unlocked=(-18.0,))
    figures = p1db.measure(str(tmp_path))
    assert figures["ip1db_dbm"] == -19.0
    assert figures["lock_lost_dbm"] == -18.0


def test_lower_lost_level_caps_the_bound(tmp_path):
    # The lock is lost at -24 dBm although it holds again above; the lowest loss counts
    write_case(str(tmp_path), unlocked=(-24.0,))
    figures = p1db.measure(str(tmp_path))
    assert figures["ip1db_dbm"] == -30.0
    assert figures["lock_lost_dbm"] == -24.0


def test_compression_just_under_one_db_keeps_the_level(tmp_path):
    write_case(str(tmp_path), falls={-30.0: 0.9, -24.0: 1.1}, unlocked=(-18.0,))
    assert p1db.measure(str(tmp_path))["ip1db_dbm"] == -30.0


@pytest.mark.parametrize("levels", [LEVELS, tuple(reversed(LEVELS)), (-30.0, -50.0, -19.0, -24.0, -18.0, -20.0)])
def test_levels_in_any_order(tmp_path, levels):
    write_case(str(tmp_path), levels=levels, falls={-20.0: 0.5, -19.0: 1.3}, unlocked=(-18.0,))
    figures = p1db.measure(str(tmp_path))
    assert figures["ip1db_dbm"] == -20.0
    assert figures["lock_lost_dbm"] == -18.0
    assert figures["small_signal_gain_db"] == pytest.approx(TWO_OVER_PI_DB, abs=0.02)


def test_lock_loss_not_reached(tmp_path, capsys):
    write_case(str(tmp_path), falls={-18.0: 0.2})
    figures = p1db.measure(str(tmp_path))
    assert figures["ip1db_dbm"] == -18.0
    assert "lock_lost_dbm" not in figures
    assert "lock loss not reached" in capsys.readouterr().err


def test_bound_is_said_to_be_a_lower_bound(tmp_path, capsys):
    write_case(str(tmp_path), unlocked=(-18.0,))
    p1db.measure(str(tmp_path))
    assert "lower bound of the input P1dB" in capsys.readouterr().err


def test_unlocked_reference_fails(tmp_path):
    write_case(str(tmp_path), unlocked=(-50.0,))
    with pytest.raises(MeasurementError, match="reference level -50 dBm is not locked"):
        p1db.measure(str(tmp_path))


def test_emf_as_available_voltage_fails(tmp_path):
    write_case(str(tmp_path), emf=True)
    with pytest.raises(MeasurementError, match="not the available voltage"):
        p1db.measure(str(tmp_path))


def test_window_reaching_into_the_settle_fails(tmp_path):
    write_case(str(tmp_path))
    step, settled, end = level_times(len(LEVELS))[2]
    edit_lines(tmp_path, "p1db.txt", lambda lines: [
        line.replace(f"t_settled_2 = {settled:.10g}", f"t_settled_2 = {settled + 5e-9:.10g}") for line in lines])
    with pytest.raises(MeasurementError, match="before the level settles"):
        p1db.measure(str(tmp_path))


def test_missing_record_fails(tmp_path):
    write_case(str(tmp_path))
    os.remove(os.path.join(tmp_path, "p1db.dat"))
    with pytest.raises(MeasurementError, match="missing file"):
        p1db.measure(str(tmp_path))


def test_truncated_record_fails(tmp_path):
    write_case(str(tmp_path))
    edit_lines(tmp_path, "p1db.dat", lambda lines: lines[:len(lines) * 9 // 10])
    with pytest.raises(MeasurementError, match="truncated"):
        p1db.measure(str(tmp_path))


def test_garbled_record_fails(tmp_path):
    write_case(str(tmp_path))
    edit_lines(tmp_path, "p1db.dat",
               lambda lines: lines[:1000] + [lines[1000].replace("e", "x", 1)] + lines[1001:])
    with pytest.raises(MeasurementError, match="unreadable number"):
        p1db.measure(str(tmp_path))


@pytest.mark.parametrize("key", ["v_avail_3", "t_end_5", "t_settled_0", "f_rf", "levels"])
def test_missing_scalar_fails(tmp_path, key):
    write_case(str(tmp_path))
    edit_lines(tmp_path, "p1db.txt", lambda lines: [line for line in lines if not line.startswith(f"{key} ")])
    with pytest.raises(MeasurementError, match=f"no {key}"):
        p1db.measure(str(tmp_path))


def test_garbled_scalar_fails(tmp_path):
    write_case(str(tmp_path))
    with open(os.path.join(tmp_path, "p1db.txt"), "a") as handle:
        handle.write("p_dbm_6 -17 dBm\n")
    with pytest.raises(MeasurementError, match="not a 'name = number' line"):
        p1db.measure(str(tmp_path))


def test_module_run(tmp_path):
    write_case(str(tmp_path), falls={-19.0: 0.3}, unlocked=(-18.0,))
    result = run_module("kagami.p1db", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures == {"ip1db_dbm": -19.0, "small_signal_gain_db": pytest.approx(TWO_OVER_PI_DB, abs=0.02),
                       "lock_lost_dbm": -18.0}


def test_module_run_fails_on_missing_record(tmp_path):
    write_case(str(tmp_path))
    os.remove(os.path.join(tmp_path, "p1db.dat"))
    result = run_module("kagami.p1db", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
