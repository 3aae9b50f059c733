# LO tuning range bench tests
import os

import numpy as np
import pytest

from kagami import lo
from kagami.records import MeasurementError
from synthetic import IF_COMMON, parse_figures, run_module, tank_columns, time_grid, write_scalars, write_wave

T_STATE = 12e-9
CODES = 8


def bank(best):
    # Low and high ends in MHz for each code, with the most margin (12 MHz) at code best
    low = [2330.0 + 10 * code for code in range(CODES)]
    high = [value + 100.0 for value in low]
    low[best], high[best] = 2388.0, 2500.0
    return low, high


def write_case(folder, low, high, swings=None, lo_phase=None, vtunes=(0.1, 1.1), uniform=False, stop=None):
    states = [(code, vtune) for code in range(CODES) for vtune in vtunes]
    frequencies = np.array([(low if vtune == vtunes[0] else high)[code] * 1e6 for code, vtune in states])
    time = time_grid(stop or len(states) * T_STATE, uniform=uniform)
    slot = np.minimum((time // T_STATE).astype(int), len(states) - 1)
    # Keep the phase continuous across each step of frequency
    starts = np.concatenate(([0.0], np.cumsum(frequencies[:-1] * T_STATE)))
    phase = 2 * np.pi * (starts[slot] + frequencies[slot] * (time - slot * T_STATE))
    swing = np.full(len(states), 0.6) if swings is None else np.asarray(swings)
    shift = np.full(len(states), -90.0) if lo_phase is None else np.asarray(lo_phase)
    tank_i = swing[slot] * np.cos(phase)
    tank_q = swing[slot] * np.cos(phase + np.radians(shift[slot]))
    tanks, _, _ = tank_columns(time, phase)
    tanks.update({"tip": 1.0 + tank_i / 2, "tin": 1.0 - tank_i / 2, "tqp": 1.0 + tank_q / 2, "tqn": 1.0 - tank_q / 2})
    columns = {"time": time, **tanks}
    for node in ("ifip", "ifin", "ifqp", "ifqn"):
        columns[node] = np.full_like(time, IF_COMMON)
    write_wave(os.path.join(folder, "lo.dat"), columns)
    scalars = {"states": len(states), "t_state": T_STATE}
    for index, (code, vtune) in enumerate(states):
        scalars[f"code_{index}"] = code
        scalars[f"vtune_{index}"] = vtune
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
    write_case(str(tmp_path), low, high, stop=15 * T_STATE)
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


def test_module_run(tmp_path):
    low, high = bank(3)
    write_case(str(tmp_path), low, high)
    result = run_module("kagami.lo", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["best_code"] == 3
    assert "best_code = 3" in result.stdout.splitlines()
    assert len(figures) == 3 + 2 * CODES


def test_module_run_fails_on_missing_file(tmp_path):
    result = run_module("kagami.lo", tmp_path)
    assert result.returncode != 0
    assert "missing file" in result.stderr.strip().splitlines()[-1]
