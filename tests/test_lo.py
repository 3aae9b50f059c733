# LO tuning range bench tests
import os

import numpy as np
import pytest

from kagami import lo
from kagami.records import MeasurementError
from synthetic import IF_COMMON, parse_figures, run_module, tank_columns, time_grid, write_scalars, write_wave

T_STATE = 12e-9
T_LEAD = 8e-9
T_SETTLE = 30e-9
CODES = 8


def bank(best):
    # Low and high ends in MHz for each code, with the most margin (12 MHz) at code best
    low = [2330.0 + 10 * code for code in range(CODES)]
    high = [value + 100.0 for value in low]
    low[best], high[best] = 2388.0, 2500.0
    return low, high


def tank_record(time, phase, swing, shift):
    tank_i = swing * np.cos(phase)
    tank_q = swing * np.cos(phase + np.radians(shift))
    columns = {"time": time, "tip": 1.0 + tank_i / 2, "tin": 1.0 - tank_i / 2,
               "tqp": 1.0 + tank_q / 2, "tqn": 1.0 - tank_q / 2}
    for node in ("ifip", "ifin", "ifqp", "ifqn"):
        columns[node] = np.full_like(time, IF_COMMON)
    return columns


def write_held(folder, index, frequency, vtune, stop=T_SETTLE):
    time = time_grid(stop)
    columns = tank_record(time, 2 * np.pi * frequency * 1e6 * time, 0.6, -90.0)
    write_wave(os.path.join(folder, f"lo_held_{index}.dat"), columns)
    return {f"vtune_held_{index}": vtune}


def write_case(folder, low, high, swings=None, lo_phase=None, vtunes=(0.1, 1.1), uniform=False, stop=None,
               held_code=None, settled=None):
    # Stepped states after the lead time, then the held code's settled runs (by default at its stepped values)
    states = [(code, vtune) for code in range(CODES) for vtune in vtunes]
    frequencies = np.array([(low if vtune == vtunes[0] else high)[code] * 1e6 for code, vtune in states])
    time = time_grid(stop or T_LEAD + len(states) * T_STATE, uniform=uniform)
    slot = np.clip(((time - T_LEAD) // T_STATE).astype(int), 0, len(states) - 1)
    begins = T_LEAD + slot * T_STATE
    begins[slot == 0] = 0.0
    # Keep the phase continuous across each step of frequency
    spans = np.full(len(states), T_STATE)
    spans[0] += T_LEAD
    starts = np.concatenate(([0.0], np.cumsum(frequencies[:-1] * spans[:-1])))
    phase = 2 * np.pi * (starts[slot] + frequencies[slot] * (time - begins))
    swing = np.full(len(states), 0.6) if swings is None else np.asarray(swings)
    shift = np.full(len(states), -90.0) if lo_phase is None else np.asarray(lo_phase)
    columns = tank_record(time, phase, swing[slot], shift[slot])
    columns["vtune"] = np.array([states[index][1] for index in slot])
    write_wave(os.path.join(folder, "lo.dat"), columns)
    margins = [min(2400.0 - low[code], high[code] - 2483.5) for code in range(CODES)]
    held_code = int(np.argmax(margins)) if held_code is None else held_code
    settled = settled or (low[held_code], high[held_code])
    scalars = {"states": len(states), "t_lead": T_LEAD, "t_state": T_STATE,
               "held_code": held_code, "t_settle": T_SETTLE}
    for index, (code, vtune) in enumerate(states):
        scalars[f"code_{index}"] = code
        scalars[f"vtune_{index}"] = vtune
    scalars.update(write_held(folder, 1, settled[0], 0.1))
    scalars.update(write_held(folder, 2, settled[1], 1.1))
    write_scalars(os.path.join(folder, "lo.txt"), scalars)


@pytest.mark.parametrize("uniform", [True, False])
def test_every_code_measured(tmp_path, uniform):
    low, high = bank(5)
    write_case(str(tmp_path), low, high, uniform=uniform)
    figures = lo.measure(str(tmp_path))
    for code in range(CODES):
        assert figures[f"f_low_mhz_{code}"] == pytest.approx(low[code], abs=0.01)
        assert figures[f"f_high_mhz_{code}"] == pytest.approx(high[code], abs=0.01)
    assert figures["best_code"] == 5
    assert figures["f_low_mhz"] == pytest.approx(2388.0, abs=0.01)
    assert figures["f_high_mhz"] == pytest.approx(2500.0, abs=0.01)


@pytest.mark.parametrize("best, other", [(2, 6), (6, 2)])
def test_best_code_in_both_orders(tmp_path, best, other):
    # The runner-up has 8 MHz of margin, the best 12 MHz
    low, high = bank(best)
    low[other], high[other] = 2392.0, 2495.0
    write_case(str(tmp_path), low, high)
    assert lo.measure(str(tmp_path))["best_code"] == best


def test_margin_counts_the_worse_edge(tmp_path):
    # Code 1 has the widest range but the least margin at the low edge
    low, high = bank(4)
    low[1], high[1] = 2399.0, 2600.0
    write_case(str(tmp_path), low, high)
    assert lo.measure(str(tmp_path))["best_code"] == 4


def test_state_without_oscillation_fails(tmp_path):
    low, high = bank(5)
    swings = [0.6] * 16
    swings[9] = 0.03
    write_case(str(tmp_path), low, high, swings=swings)
    with pytest.raises(MeasurementError, match="state 9.*nothing oscillates"):
        lo.measure(str(tmp_path))


def test_wrong_sense_in_one_state_fails(tmp_path):
    low, high = bank(5)
    phases = [-90.0] * 16
    phases[3] = 90.0
    write_case(str(tmp_path), low, high, lo_phase=phases)
    with pytest.raises(MeasurementError, match="state 3.*wrong sense"):
        lo.measure(str(tmp_path))


def test_missing_tuning_end_fails(tmp_path):
    low, high = bank(5)
    write_case(str(tmp_path), low, high, vtunes=(0.1, 0.6))
    with pytest.raises(MeasurementError, match="no high tuning state"):
        lo.measure(str(tmp_path))


def test_truncated_record_fails(tmp_path):
    low, high = bank(5)
    write_case(str(tmp_path), low, high, stop=T_LEAD + 15 * T_STATE)
    with pytest.raises(MeasurementError, match="truncated"):
        lo.measure(str(tmp_path))


def test_missing_schedule_entry_fails(tmp_path):
    low, high = bank(5)
    write_case(str(tmp_path), low, high)
    path = os.path.join(tmp_path, "lo.txt")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("vtune_7 ")]
    with open(path, "w") as handle:
        handle.writelines(lines)
    with pytest.raises(MeasurementError, match="no vtune_7"):
        lo.measure(str(tmp_path))


@pytest.mark.parametrize("settled", [(2390.5, 2500.0), (2388.0, 2497.5)])
def test_settled_run_far_from_stepped_fails(tmp_path, settled):
    low, high = bank(5)
    write_case(str(tmp_path), low, high, settled=settled)
    with pytest.raises(MeasurementError, match="more than 2 MHz apart"):
        lo.measure(str(tmp_path))


def test_settled_figures_are_the_rows(tmp_path):
    # Settled readings 1.5 MHz under the stepped ones at both ends, inside the 2 MHz allowed
    low, high = bank(5)
    write_case(str(tmp_path), low, high, settled=(2386.5, 2498.5))
    figures = lo.measure(str(tmp_path))
    assert figures["f_low_mhz"] == pytest.approx(2386.5, abs=0.01)
    assert figures["f_high_mhz"] == pytest.approx(2498.5, abs=0.01)
    assert figures["settle_error_low_mhz"] == pytest.approx(-1.5, abs=0.01)
    assert figures["settle_error_high_mhz"] == pytest.approx(-1.5, abs=0.01)
    assert figures["f_low_mhz_5"] == pytest.approx(2388.0, abs=0.01)


@pytest.mark.parametrize("swings", [[0.6] * 15 + [1.4], [1.4] + [0.6] * 15])
def test_varactor_voltage_of_the_widest_state(tmp_path, swings):
    # Tanks at 1.0 V with 1.4 V differential in one state peak at 1.7 V, 1.6 V above vtune 0.1 V
    low, high = bank(5)
    write_case(str(tmp_path), low, high, swings=swings, vtunes=(0.1, 1.1))
    figures = lo.measure(str(tmp_path))
    assert figures["vmax_gate_varactor_v"] == pytest.approx(1.7, abs=2e-3)


def test_varactor_gate_under_vtune_counts(tmp_path):
    # Tank nodes moved down to swing about 0.2 V: the trough at -0.1 V sits 1.2 V under vtune 1.1 V
    low, high = bank(5)
    write_case(str(tmp_path), low, high)
    path = os.path.join(tmp_path, "lo.dat")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    for tank in ("tip", "tin", "tqp", "tqn"):
        data[:, names.index(tank)] -= 0.8
    write_wave(path, {name: data[:, index] for index, name in enumerate(names)})
    figures = lo.measure(str(tmp_path))
    assert figures["vmax_gate_varactor_v"] == pytest.approx(1.2, abs=2e-3)


def test_held_code_with_less_margin_fails(tmp_path):
    low, high = bank(5)
    write_case(str(tmp_path), low, high, held_code=2)
    with pytest.raises(MeasurementError, match="held code 2"):
        lo.measure(str(tmp_path))


def test_held_code_within_a_tie_passes(tmp_path):
    # The bench's own reading can put code 2 first when it trails code 5 by 0.2 MHz
    low, high = bank(5)
    low[2], high[2] = 2388.2, 2500.0
    write_case(str(tmp_path), low, high, held_code=2)
    figures = lo.measure(str(tmp_path))
    assert figures["best_code"] == 2
    assert figures["f_low_mhz"] == pytest.approx(2388.2, abs=0.01)


def test_missing_held_run_fails(tmp_path):
    low, high = bank(5)
    write_case(str(tmp_path), low, high)
    os.remove(os.path.join(tmp_path, "lo_held_2.dat"))
    with pytest.raises(MeasurementError, match="missing file"):
        lo.measure(str(tmp_path))


def test_held_runs_at_one_end_fail(tmp_path):
    low, high = bank(5)
    write_case(str(tmp_path), low, high)
    path = os.path.join(tmp_path, "lo.txt")
    with open(path) as handle:
        text = handle.read().replace("vtune_held_2 = 1.1", "vtune_held_2 = 0.1")
    with open(path, "w") as handle:
        handle.write(text)
    with pytest.raises(MeasurementError, match="not a free tuning end"):
        lo.measure(str(tmp_path))


def test_module_run(tmp_path):
    low, high = bank(3)
    write_case(str(tmp_path), low, high)
    result = run_module("kagami.lo", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["best_code"] == 3
    assert "best_code = 3" in result.stdout.splitlines()
    assert len(figures) == 6 + 2 * CODES


def test_module_run_fails_on_missing_file(tmp_path):
    result = run_module("kagami.lo", tmp_path)
    assert result.returncode != 0
    assert "missing file" in result.stderr.strip().splitlines()[-1]
