# Input compression bench tests
import math
import os

import numpy as np
import pytest

from kagami import p1db
from kagami.records import MeasurementError
from synthetic import F_LO, F_RF, IF_COMMON, parse_figures, run_module, time_grid, write_scalars, write_wave

LEVELS = (-50.0, -46.0, -44.0, -42.0, -40.0)
FIRST_SETTLE = 60e-9
SETTLE = 20e-9
# Two periods of the synthetic 19.7 MHz IF and a little more
HOLD = 105e-9
SLIP = 5e6
LO_CYCLE = 1 / F_LO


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


def write_case(folder, levels=LEVELS, falls=None, unlocked=(), shifts=None, swings=None, bumps=None,
               ramps=None, drift=0.0, emf=False):
    # Build each level's own tone, gain, LO shift in Hz and Q phase; an unlocked level runs tank Q
    # 5 MHz off tank I, a swing moves Q's phase by that many degrees at the IF, a bump holds Q at
    # that phase for 1.5 LO cycles in the middle of the level's last IF period, a ramp moves the
    # LO shift linearly from its first to its last value in Hz over the level's settled hold, and
    # drift moves the LO by that many Hz a second over the whole record
    falls, shifts, swings, bumps, ramps = falls or {}, shifts or {}, swings or {}, bumps or {}, ramps or {}
    times = level_times(len(levels))
    time = time_grid(times[-1][2], step=8e-12)
    f_lo = np.full_like(time, F_LO) + drift * time
    scale = np.zeros_like(time)
    lag = np.full_like(time, -90.0)
    slip = np.zeros_like(time)
    for (step, settled, end), p_dbm in zip(times, levels):
        inside = (time >= step) & (time <= end)
        f_lo[inside] += shifts.get(p_dbm, 0.0)
        if p_dbm in ramps:
            first, last = ramps[p_dbm]
            f_lo[inside] += np.interp(time[inside], (settled, end), (first, last))
        scale[inside] = available(p_dbm) * 10 ** (-falls.get(p_dbm, 0.0) / 20)
        if p_dbm in swings:
            lag[inside] += swings[p_dbm] * np.sin(2 * np.pi * (F_RF - F_LO) * time[inside])
        if p_dbm in bumps:
            middle = end - 0.5 / (F_RF - F_LO - shifts.get(p_dbm, 0.0))
            held = inside & (np.abs(time - middle) <= 0.75 * LO_CYCLE)
            lag[held] = bumps[p_dbm]
        if p_dbm in unlocked:
            slip[inside] = 2 * np.pi * SLIP * (time[inside] - step)
    increments = np.diff(time, prepend=0.0)
    phase_i = 2 * np.pi * np.cumsum(f_lo * increments)
    phase_q = phase_i + np.radians(lag) + slip

    # Mix the tone with each tank's phase, so that the IF follows the shifted LO at a gain of 0 dB
    rf = scale * np.cos(2 * np.pi * F_RF * time + 0.3)
    out_i = 2 * rf * np.cos(phase_i)
    out_q = 2 * rf * np.cos(phase_q)
    tank_i, tank_q = 0.6 * np.cos(phase_i), 0.6 * np.cos(phase_q)
    ripple = np.cos(2 * phase_i)
    columns = {
        "time": time, "tip": 1.0 + tank_i / 2, "tin": 1.0 - tank_i / 2, "tqp": 1.0 + tank_q / 2, "tqn": 1.0 - tank_q / 2,
        "ifip": IF_COMMON + out_i / 2, "ifin": IF_COMMON - out_i / 2,
        "ifqp": IF_COMMON + out_q / 2, "ifqn": IF_COMMON - out_q / 2,
        "taili": 0.42 + 0.05 * ripple, "tailq": 0.43 + 0.05 * ripple, "src": 0.02 + 0.01 * ripple,
        "idd": 4e-3 + 0.5e-3 * ripple,
    }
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


def counted(figures, levels=LEVELS):
    return {p_dbm: figures[f"counted_{index}"] for index, p_dbm in enumerate(levels)}


# strict lock


def test_cycle_at_minus_96_deg_is_not_locked(tmp_path, capsys):
    write_case(str(tmp_path), bumps={-44.0: -96.0})
    figures = p1db.measure(str(tmp_path))
    print(figures)
    assert counted(figures) == {-50.0: 1, -46.0: 1, -44.0: 0, -42.0: 1, -40.0: 1}
    assert figures["phase_error_deg_2"] == pytest.approx(6.0, abs=0.3)
    assert "beyond 5 deg of quadrature" in capsys.readouterr().err
    assert figures["ip1db_dbm"] == -46.0
    assert figures["lock_lost_dbm"] == -44.0


def test_cycles_within_the_band_are_locked(tmp_path):
    # A swing of 4 deg at the IF and a held cycle at -94 deg stay inside the 5 deg band
    write_case(str(tmp_path), swings={-46.0: 4.0, -44.0: 4.0}, bumps={-42.0: -94.0})
    figures = p1db.measure(str(tmp_path))
    print(figures)
    assert set(counted(figures).values()) == {1}
    assert figures["phase_error_deg_2"] == pytest.approx(4.0, abs=0.3)
    assert figures["ip1db_dbm"] == -40.0
    assert "lock_lost_dbm" not in figures


def test_swing_past_the_band_is_not_locked(tmp_path):
    write_case(str(tmp_path), swings={-42.0: 12.0})
    figures = p1db.measure(str(tmp_path))
    assert figures["counted_3"] == 0
    assert figures["ip1db_dbm"] == -44.0


def test_lo_120_khz_off_is_not_locked(tmp_path, capsys):
    write_case(str(tmp_path), shifts={-44.0: -120e3})
    figures = p1db.measure(str(tmp_path))
    print(figures)
    assert figures["lo_shift_khz_2"] == pytest.approx(-120.0, abs=1.0)
    assert figures["phase_error_deg_2"] < 1.0
    assert figures["counted_2"] == 0
    assert "LO shifted by -120" in capsys.readouterr().err
    assert figures["ip1db_dbm"] == -46.0


def test_lo_80_khz_off_is_locked(tmp_path):
    write_case(str(tmp_path), shifts={-44.0: -80e3, -42.0: 80e3})
    figures = p1db.measure(str(tmp_path))
    print(figures)
    assert figures["lo_shift_khz_2"] == pytest.approx(-80.0, abs=1.0)
    assert figures["lo_shift_khz_3"] == pytest.approx(80.0, abs=1.0)
    assert set(counted(figures).values()) == {1}
    assert figures["if_mhz_2"] - figures["if_mhz_0"] == pytest.approx(0.080, abs=0.001)
    assert figures["ip1db_dbm"] == -40.0


def test_shift_is_read_against_the_reference_lo(tmp_path):
    # The reference's own LO is what the shift subtracts: with the reference 30 kHz high, a level
    # 60 kHz low is 90 kHz off and counts, and one 80 kHz low is 110 kHz off and does not
    write_case(str(tmp_path), shifts={-50.0: 30e3, -46.0: -60e3, -44.0: -80e3})
    figures = p1db.measure(str(tmp_path))
    print(figures)
    assert figures["reference_lo_mhz"] == pytest.approx((F_LO + 30e3) / 1e6, abs=0.001)
    assert figures["lo_shift_khz_1"] == pytest.approx(-90.0, abs=1.0)
    assert figures["lo_shift_khz_2"] == pytest.approx(-110.0, abs=1.0)
    assert counted(figures) == {-50.0: 1, -46.0: 1, -44.0: 0, -42.0: 1, -40.0: 1}
    assert figures["ip1db_dbm"] == -46.0


def test_drifting_reference_fails(tmp_path):
    # 0.4 MHz a microsecond moves the LO about 20 kHz from one IF period to the next
    write_case(str(tmp_path), drift=-0.4e12)
    with pytest.raises(MeasurementError, match="reference LO moves .* kHz between its two IF periods"):
        p1db.measure(str(tmp_path))


def test_slow_drift_is_shown_and_kept(tmp_path, capsys):
    write_case(str(tmp_path), drift=-0.1e12)
    figures = p1db.measure(str(tmp_path))
    assert figures["reference_drift_khz"] == pytest.approx(-5.1, abs=0.5)
    assert "LO over the last" in capsys.readouterr().err


def test_shift_growing_within_the_window_is_judged_by_its_worse_period(tmp_path, capsys):
    # The LO falls from 80 to 110 kHz under the reference across the hold: the window's mean is
    # about 95 kHz off, its second IF period about 103 kHz
    write_case(str(tmp_path), ramps={-44.0: (-80e3, -110e3)})
    figures = p1db.measure(str(tmp_path))
    print(figures)
    assert figures["lo_shift_khz_2"] == pytest.approx(-102.5, abs=2.0)
    assert figures["counted_2"] == 0
    assert "-95." in capsys.readouterr().err


# bound


def test_bound_is_the_last_counted_level_below_the_first_lost(tmp_path):
    # -42 dBm is lost by its LO, -40 dBm counts again; the bound stays under the first loss
    write_case(str(tmp_path), shifts={-46.0: -40e3, -44.0: -70e3, -42.0: -110e3, -40.0: -90e3})
    figures = p1db.measure(str(tmp_path))
    print(figures)
    assert figures["ip1db_dbm"] == -44.0
    assert figures["lock_lost_dbm"] == -42.0


def test_known_curve_with_compression_and_lock_loss(tmp_path):
    # 1.2 dB down at -42 dBm while still locked, lock lost from -40 dBm
    write_case(str(tmp_path), falls={-46.0: 0.2, -44.0: 0.6, -42.0: 1.2, -40.0: 1.5}, unlocked=(-40.0,))
    figures = p1db.measure(str(tmp_path))
    print(figures)
    assert figures["ip1db_dbm"] == -44.0
    assert figures["lock_lost_dbm"] == -40.0
    assert figures["small_signal_gain_db"] == pytest.approx(0.0, abs=0.02)


def test_lock_loss_caps_the_bound_within_one_db(tmp_path):
    write_case(str(tmp_path), falls={-42.0: 0.3, -40.0: 0.4}, unlocked=(-40.0,))
    figures = p1db.measure(str(tmp_path))
    assert figures["ip1db_dbm"] == -42.0
    assert figures["lock_lost_dbm"] == -40.0


def test_lower_lost_level_caps_the_bound(tmp_path):
    # The lock is lost at -44 dBm although it holds again above; the lowest loss counts
    write_case(str(tmp_path), unlocked=(-44.0,))
    figures = p1db.measure(str(tmp_path))
    assert figures["ip1db_dbm"] == -46.0
    assert figures["lock_lost_dbm"] == -44.0


def test_compression_just_under_one_db_keeps_the_level(tmp_path):
    write_case(str(tmp_path), falls={-46.0: 0.9, -44.0: 1.1}, unlocked=(-40.0,))
    assert p1db.measure(str(tmp_path))["ip1db_dbm"] == -46.0


@pytest.mark.parametrize("levels", [LEVELS, (-50.0, -40.0, -42.0, -44.0, -46.0), (-50.0, -44.0, -40.0, -46.0, -42.0)])
def test_levels_in_any_order_after_the_reference(tmp_path, levels):
    write_case(str(tmp_path), levels=levels, falls={-44.0: 0.5, -42.0: 1.3}, unlocked=(-40.0,))
    figures = p1db.measure(str(tmp_path))
    assert figures["ip1db_dbm"] == -44.0
    assert figures["lock_lost_dbm"] == -40.0
    assert figures["small_signal_gain_db"] == pytest.approx(0.0, abs=0.02)


def test_reference_held_after_another_level_fails(tmp_path):
    write_case(str(tmp_path), levels=(-46.0, -50.0, -44.0, -42.0, -40.0))
    with pytest.raises(MeasurementError, match="reference level -50 dBm is not the first held"):
        p1db.measure(str(tmp_path))


def test_lock_loss_not_reached(tmp_path, capsys):
    write_case(str(tmp_path), falls={-40.0: 0.2})
    figures = p1db.measure(str(tmp_path))
    assert figures["ip1db_dbm"] == -40.0
    assert "lock_lost_dbm" not in figures
    assert "lock loss not reached" in capsys.readouterr().err


def test_bound_is_said_to_be_a_lower_bound(tmp_path, capsys):
    write_case(str(tmp_path), unlocked=(-40.0,))
    p1db.measure(str(tmp_path))
    assert "lower bound of the input P1dB" in capsys.readouterr().err


def test_if_of_every_level_is_printed(tmp_path, capsys):
    write_case(str(tmp_path), shifts={-46.0: -40e3})
    figures = p1db.measure(str(tmp_path))
    for index in range(len(LEVELS)):
        assert f"if_mhz_{index}" in figures
    assert figures["if_mhz_1"] - figures["if_mhz_0"] == pytest.approx(0.040, abs=0.001)
    assert capsys.readouterr().err.count("kHz from the reference IF") == len(LEVELS)


def test_unlocked_reference_fails(tmp_path):
    write_case(str(tmp_path), unlocked=(-50.0,))
    with pytest.raises(MeasurementError, match="reference level -50 dBm is not locked"):
        p1db.measure(str(tmp_path))


# record checks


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


@pytest.mark.parametrize("key", ["v_avail_3", "t_end_4", "t_settled_0", "f_rf", "levels"])
def test_missing_scalar_fails(tmp_path, key):
    write_case(str(tmp_path))
    edit_lines(tmp_path, "p1db.txt", lambda lines: [line for line in lines if not line.startswith(f"{key} ")])
    with pytest.raises(MeasurementError, match=f"no {key}"):
        p1db.measure(str(tmp_path))


def test_garbled_scalar_fails(tmp_path):
    write_case(str(tmp_path))
    with open(os.path.join(tmp_path, "p1db.txt"), "a") as handle:
        handle.write("p_dbm_5 -38 dBm\n")
    with pytest.raises(MeasurementError, match="not a 'name = number' line"):
        p1db.measure(str(tmp_path))


def test_module_run(tmp_path):
    write_case(str(tmp_path), shifts={-46.0: -40e3, -44.0: -70e3, -42.0: -110e3, -40.0: -180e3})
    result = run_module("kagami.p1db", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    print(figures)
    assert figures["ip1db_dbm"] == -44.0
    assert figures["lock_lost_dbm"] == -42.0
    assert figures["small_signal_gain_db"] == pytest.approx(0.0, abs=0.02)
    assert figures["lo_shift_khz_3"] == pytest.approx(-110.0, abs=1.0)
    assert "gain_db_3" not in figures


def test_module_run_fails_on_missing_record(tmp_path):
    write_case(str(tmp_path))
    os.remove(os.path.join(tmp_path, "p1db.dat"))
    result = run_module("kagami.p1db", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
