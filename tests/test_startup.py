# Start-up and latch bench tests
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from kagami import startup
from kagami.records import MeasurementError
from synthetic import ROOT, IF_COMMON, parse_figures, run_module, time_grid, write_scalars, write_wave

F_LO = 2.43e9
STOP = 200e-9
RELEASE = 60e-9
ENABLE = 5e-9
FINAL_I = 0.5
FINAL_Q = 0.45
KICK = 1e-3
CYCLE = 1 / F_LO
NEVER_LOCKED_NS = 1e6
FINAL_WINDOW = 20e-9


def growth(time, final, tau):
    # Amplitude of a van der Pol start from the kick, saturating at final
    return final / np.sqrt(1 + ((final / KICK) ** 2 - 1) * np.exp(-2 * time / tau))


def growth_lock(final, tau):
    return tau / 2 * math.log(((final / KICK) ** 2 - 1) / (1 / 0.8 ** 2 - 1))


def write_run(path, time, amp_i, amp_q, phase, offset=0.0, offset_q=0.0):
    theta = 2 * np.pi * F_LO * time
    tank_i = amp_i * np.cos(theta)
    tank_q = amp_q * np.cos(theta + np.radians(phase))
    columns = {"time": time, "tip": 1.0 + tank_i / 2, "tin": 1.0 - tank_i / 2,
               "tqp": 1.0 + tank_q / 2, "tqn": 1.0 - tank_q / 2,
               "ifip": np.full_like(time, IF_COMMON + offset / 2), "ifin": np.full_like(time, IF_COMMON - offset / 2),
               "ifqp": np.full_like(time, IF_COMMON + offset_q / 2), "ifqn": np.full_like(time, IF_COMMON - offset_q / 2)}
    write_wave(path, columns)


def write_case(folder, tau_a=8e-9, phase_tau_a=15e-9, phase_tau_b=10e-9, final_phase=-90.0,
               final_i=FINAL_I, offset=0.0, offset_q=0.0, final_phase_b=None, final_q_b=FINAL_Q, stop=STOP):
    time = time_grid(stop, step=6e-12)
    # Run a: held at the kick until en rises, then the amplitude grows while the phase settles from 60 degrees off
    since = np.clip(time - ENABLE, 0, None)
    phase_a = final_phase + 60 * np.exp(-since / phase_tau_a)
    write_run(os.path.join(folder, "startup_a.dat"), time, growth(since, final_i, tau_a),
              growth(since, FINAL_Q, tau_a), phase_a)
    # Run b: held at +90 degrees until the release, then swings round to the final phase
    after = np.clip(time - RELEASE, 0, None)
    end_b = final_phase if final_phase_b is None else final_phase_b
    phase_b = end_b + (90 - end_b) * np.exp(-after / phase_tau_b)
    write_run(os.path.join(folder, "startup_b.dat"), time, np.full_like(time, final_i),
              np.full_like(time, final_q_b), phase_b, offset, offset_q)
    write_scalars(os.path.join(folder, "startup.txt"),
                  {"t_enable_a": ENABLE, "t_release_b": RELEASE, "t_stop_a": stop, "t_stop_b": stop})
    lock_a = max(growth_lock(final_i, tau_a), growth_lock(FINAL_Q, tau_a), phase_tau_a * math.log(60 / 5))
    lock_b = phase_tau_b * math.log(180 / 5)
    return lock_a, lock_b


def test_known_lock_times(tmp_path):
    lock_a, lock_b = write_case(str(tmp_path))
    figures = startup.measure(str(tmp_path), "startup")
    print(figures, lock_a, lock_b)
    assert abs(figures["lock_a_ns"] * 1e-9 - lock_a) <= CYCLE
    assert abs(figures["lock_b_ns"] * 1e-9 - lock_b) <= CYCLE
    assert figures["lock_ns"] == max(figures["lock_a_ns"], figures["lock_b_ns"])
    assert figures["phase_err_deg"] < 0.1
    assert figures["amp_mv"] == pytest.approx(FINAL_Q * 1e3, rel=0.01)


def test_phase_limited_lock(tmp_path):
    lock_a, _ = write_case(str(tmp_path), phase_tau_a=25e-9)
    assert lock_a == pytest.approx(25e-9 * math.log(12))
    figures = startup.measure(str(tmp_path), "startup")
    assert abs(figures["lock_a_ns"] * 1e-9 - lock_a) <= CYCLE


@pytest.mark.parametrize("phase_tau_b, slower", [(5e-9, "a"), (30e-9, "b")])
def test_worse_lock_in_both_orders(tmp_path, phase_tau_b, slower):
    # Run b's slow swing locks 107.5 ns after its release, so the records run 260 ns
    locks = dict(zip("ab", write_case(str(tmp_path), phase_tau_b=phase_tau_b, stop=260e-9)))
    figures = startup.measure(str(tmp_path), "startup")
    assert abs(figures["lock_ns"] * 1e-9 - locks[slower]) <= CYCLE


@pytest.mark.parametrize("final_phase", [-84.0, -96.0])
def test_never_locks_is_a_result(tmp_path, capsys, final_phase):
    # Six degrees off at the end: the runs never lock, which is printed as the no-lock time rather than failed
    write_case(str(tmp_path), final_phase=final_phase)
    figures = startup.measure(str(tmp_path), "startup")
    assert figures["lock_a_ns"] == NEVER_LOCKED_NS
    assert figures["lock_b_ns"] == NEVER_LOCKED_NS
    assert figures["lock_ns"] == NEVER_LOCKED_NS
    assert figures["phase_err_deg"] == pytest.approx(6.0, abs=0.1)
    assert capsys.readouterr().err.count("never locks") == 2


def cut_record(path, stop):
    # Keep the samples of a written record up to stop, as a shorter run would have left them
    with open(path) as handle:
        header = handle.readline()
        rows = [line for line in handle if float(line.split()[0]) <= stop]
    with open(path, "w") as handle:
        handle.write(header)
        handle.writelines(rows)
    return float(rows[-1].split()[0])


@pytest.mark.parametrize("stop", [150e-9, 135e-9, 125e-9])
def test_never_locked_record_cut_shorter_reads_the_same(tmp_path, stop):
    write_case(str(tmp_path), final_phase=-84.0)
    whole = startup.measure(str(tmp_path), "startup")
    ends = [cut_record(os.path.join(tmp_path, f"startup_{name}.dat"), stop) for name in "ab"]
    write_scalars(os.path.join(tmp_path, "startup.txt"),
                  {"t_enable_a": ENABLE, "t_release_b": RELEASE, "t_stop_a": ends[0], "t_stop_b": ends[1]})
    cut = startup.measure(str(tmp_path), "startup")
    print(stop, whole["lock_ns"], cut["lock_ns"])
    for name in ("lock_ns", "lock_a_ns", "lock_b_ns"):
        assert cut[name] == whole[name] == NEVER_LOCKED_NS, name


def test_record_too_short_for_the_cuts_fails(tmp_path):
    # Cut at 105 ns, run b leaves no final 20 ns in its record cut 40 ns short
    write_case(str(tmp_path))
    end = cut_record(os.path.join(tmp_path, "startup_b.dat"), 105e-9)
    write_scalars(os.path.join(tmp_path, "startup.txt"),
                  {"t_enable_a": ENABLE, "t_release_b": RELEASE, "t_stop_a": STOP, "t_stop_b": end})
    with pytest.raises(MeasurementError, match="cut 40 ns short"):
        startup.measure(str(tmp_path), "startup")


def test_lock_before_shortest_cut_is_read(tmp_path):
    # Run b recorded for 110 ns past its release beside a 200 ns run a: the record cut 40 ns short
    # still holds the lock 35.8 ns after the release and its own final 20 ns
    lock_a, lock_b = write_case(str(tmp_path))
    end = cut_record(os.path.join(tmp_path, "startup_b.dat"), 170e-9)
    assert RELEASE + lock_b < end - 40e-9 - FINAL_WINDOW
    write_scalars(os.path.join(tmp_path, "startup.txt"),
                  {"t_enable_a": ENABLE, "t_release_b": RELEASE, "t_stop_a": STOP, "t_stop_b": end})
    figures = startup.measure(str(tmp_path), "startup")
    assert abs(figures["lock_a_ns"] * 1e-9 - lock_a) <= CYCLE
    assert abs(figures["lock_b_ns"] * 1e-9 - lock_b) <= CYCLE


def test_lock_inside_final_window_of_shortest_cut_reads_no_lock(tmp_path, capsys):
    # Cut at 130 ns, run b's lock at 95.8 ns falls inside the final 20 ns of the record cut 40 ns short
    _, lock_b = write_case(str(tmp_path))
    end = cut_record(os.path.join(tmp_path, "startup_b.dat"), 130e-9)
    assert end - 40e-9 - FINAL_WINDOW < RELEASE + lock_b < end - FINAL_WINDOW
    write_scalars(os.path.join(tmp_path, "startup.txt"),
                  {"t_enable_a": ENABLE, "t_release_b": RELEASE, "t_stop_a": STOP, "t_stop_b": end})
    figures = startup.measure(str(tmp_path), "startup")
    assert figures["lock_b_ns"] == NEVER_LOCKED_NS
    assert "not every cut locks" in capsys.readouterr().err


def approach(time, start, tau, final=FINAL_I):
    # First-order settling of the amplitude after a fast start to a fifth of the final value
    since = np.clip(time - start, 0, None)
    return np.maximum(growth(since, 0.2 * final, 2e-9), final * (1 - 0.8 * np.exp(-since / tau)) * (since > 0))


def write_settling_a(folder, stop, tau=100e-9):
    write_case(folder)
    time = time_grid(stop, step=6e-12)
    write_run(os.path.join(folder, "startup_a.dat"), time, approach(time, ENABLE, tau),
              approach(time, ENABLE, tau, FINAL_Q), np.full_like(time, -90.0))
    write_scalars(os.path.join(folder, "startup.txt"),
                  {"t_enable_a": ENABLE, "t_release_b": RELEASE, "t_stop_a": stop, "t_stop_b": STOP})
    return time


def test_record_still_growing_never_locks(tmp_path, capsys):
    # The amplitude settles with a 100 ns time constant and grows by 1 percent per 20 ns over the
    # last 100 ns of a record that ends 345 ns after en, below any threshold on its final slope
    stop = ENABLE + 345e-9
    time = write_settling_a(str(tmp_path), stop)
    envelope = approach(time, ENABLE, 100e-9)
    growth_per_20ns = (envelope[-1] / np.interp(stop - 100e-9, time, envelope)) ** 0.2 - 1
    assert 0.009 < growth_per_20ns < 0.012
    figures = startup.measure(str(tmp_path), "startup")
    assert figures["lock_a_ns"] == NEVER_LOCKED_NS
    assert "still settling" in capsys.readouterr().err


def test_settled_record_locks(tmp_path):
    # The same start with a 10 ns time constant has settled long before the record ends
    stop = ENABLE + 345e-9
    write_settling_a(str(tmp_path), stop, tau=10e-9)
    figures = startup.measure(str(tmp_path), "startup")
    assert figures["lock_a_ns"] < 40


def load_decision(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    assert lines[lines.index("Values:") + 1].split()[0] == "0"
    return int(lines[lines.index("Values:") + 1].split()[1])


@pytest.mark.parametrize("tau, settled", [(10e-9, 1), (100e-9, 0)])
def test_checkpoint_decision(tmp_path, tau, settled):
    write_settling_a(str(tmp_path), ENABLE + 345e-9, tau=tau)
    decision = os.path.join(tmp_path, "decision.raw")
    result = subprocess.run([sys.executable, "-m", "kagami.startup", "settled",
                             os.path.join(tmp_path, "startup_a.dat"), str(ENABLE), decision],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert load_decision(decision) == settled


def test_checkpoint_decision_runs_on_without_oscillation(tmp_path):
    # A record that has not started yet is no error at a checkpoint: the deck runs it on
    time = time_grid(100e-9, step=6e-12)
    write_run(os.path.join(tmp_path, "startup_a.dat"), time, np.full_like(time, 1e-4),
              np.full_like(time, 1e-4), np.full_like(time, -90.0))
    decision = os.path.join(tmp_path, "decision.raw")
    startup.decide(os.path.join(tmp_path, "startup_a.dat"), ENABLE, decision)
    assert load_decision(decision) == 0


@pytest.mark.parametrize("name", ["a", "b"])
def test_truncated_run_fails(tmp_path, name):
    write_case(str(tmp_path))
    cut_record(os.path.join(tmp_path, f"startup_{name}.dat"), 150e-9)
    with pytest.raises(MeasurementError, match=f"startup_{name}.dat: truncated"):
        startup.measure(str(tmp_path), "startup")


def write_latch(folder, final_phase=-90.0, stop=STOP):
    time = time_grid(stop, step=6e-12)
    write_run(os.path.join(folder, "latch.dat"), time, growth(time, FINAL_I, 8e-9),
              growth(time, FINAL_Q, 8e-9), np.full_like(time, final_phase), offset=0.2)
    write_scalars(os.path.join(folder, "latch.txt"), {"t_stop": stop})


@pytest.mark.parametrize("stop", [STOP, 70e-9])
def test_never_locked_latch_reads_no_lock(tmp_path, capsys, stop):
    write_latch(str(tmp_path), final_phase=-84.0, stop=stop)
    figures = startup.measure(str(tmp_path), "latch")
    assert figures["latch_lock_ns"] == NEVER_LOCKED_NS
    assert "never locks" in capsys.readouterr().err


@pytest.mark.parametrize("final_phase, final_phase_b", [(-88.0, -93.0), (-93.0, -88.0)])
def test_worse_phase_error_in_both_orders(tmp_path, final_phase, final_phase_b):
    write_case(str(tmp_path), final_phase=final_phase, final_phase_b=final_phase_b)
    assert startup.measure(str(tmp_path), "startup")["phase_err_deg"] == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("final_q_b, least", [(0.3, 0.3), (0.48, FINAL_Q)])
def test_least_amplitude_in_both_orders(tmp_path, final_q_b, least):
    write_case(str(tmp_path), final_q_b=final_q_b)
    assert startup.measure(str(tmp_path), "startup")["amp_mv"] == pytest.approx(least * 1e3, rel=0.01)


@pytest.mark.parametrize("final_phase", [90.0, 0.0, 180.0])
def test_wrong_final_sense_never_locks(tmp_path, final_phase):
    # A wrong sense or an in-phase lock gives figures that fail both rows
    write_case(str(tmp_path), final_phase=final_phase)
    figures = startup.measure(str(tmp_path), "startup")
    assert figures["lock_a_ns"] == figures["lock_b_ns"] == figures["lock_ns"] == NEVER_LOCKED_NS
    assert figures["phase_err_deg"] == pytest.approx(abs(final_phase + 90) if final_phase < 180 else 90.0, abs=0.1)


@pytest.mark.parametrize("final_phase, error", [(170.0, 100.0), (-170.0, 80.0), (135.0, 135.0)])
def test_phase_error_is_wrapped(tmp_path, final_phase, error):
    # An antiphase lock near +180 degrees is 90 degrees from quadrature, never 270
    write_case(str(tmp_path), final_phase=final_phase)
    figures = startup.measure(str(tmp_path), "startup")
    assert figures["phase_err_deg"] == pytest.approx(error, abs=0.1)
    assert figures["lock_ns"] == NEVER_LOCKED_NS


def test_no_oscillation_fails(tmp_path):
    write_case(str(tmp_path), final_i=0.02)
    with pytest.raises(MeasurementError, match="nothing oscillates"):
        startup.measure(str(tmp_path), "startup")


@pytest.mark.parametrize("offsets", [{"offset": 0.252}, {"offset_q": -0.252}])
def test_latched_operating_point_fails(tmp_path, offsets):
    # The whole pair current of 1.4 mA on one side of 180 ohm
    write_case(str(tmp_path), **offsets)
    with pytest.raises(MeasurementError, match="latched pair"):
        startup.measure(str(tmp_path), "startup")


def test_offset_over_quarter_latch_fails(tmp_path):
    write_case(str(tmp_path), offset_q=0.07)
    with pytest.raises(MeasurementError, match="operating point"):
        startup.measure(str(tmp_path), "startup")


@pytest.mark.parametrize("offset, offset_q", [(9e-3, -2e-3), (3e-3, -9e-3)])
def test_mismatch_offset_passes_and_is_printed(tmp_path, offset, offset_q):
    write_case(str(tmp_path), offset=offset, offset_q=offset_q)
    figures = startup.measure(str(tmp_path), "startup")
    assert figures["op_offset_mv"] == pytest.approx(9.0, abs=1e-6)


def test_enable_after_record_fails(tmp_path):
    write_case(str(tmp_path))
    write_scalars(os.path.join(tmp_path, "startup.txt"),
                  {"t_enable_a": STOP - 10e-9, "t_release_b": RELEASE, "t_stop_a": STOP, "t_stop_b": STOP})
    with pytest.raises(MeasurementError, match="t_enable_a"):
        startup.measure(str(tmp_path), "startup")


def test_missing_enable_time_fails(tmp_path):
    write_case(str(tmp_path))
    write_scalars(os.path.join(tmp_path, "startup.txt"), {"t_release_b": RELEASE, "t_stop_a": STOP, "t_stop_b": STOP})
    with pytest.raises(MeasurementError, match="no t_enable_a"):
        startup.measure(str(tmp_path), "startup")


def test_late_start_counts_from_enable(tmp_path):
    # Nothing swings for 80 ns after en, then the tanks start: lock is counted from the en edge
    lock_a, _ = write_case(str(tmp_path))
    time = time_grid(STOP, step=6e-12)
    delay = 80e-9
    since = np.clip(time - ENABLE - delay, 0, None)
    write_run(os.path.join(tmp_path, "startup_a.dat"), time, growth(since, FINAL_I, 8e-9),
              growth(since, FINAL_Q, 8e-9), -90.0 + 60 * np.exp(-since / 15e-9))
    figures = startup.measure(str(tmp_path), "startup")
    assert abs(figures["lock_a_ns"] * 1e-9 - (lock_a + delay)) <= CYCLE


def test_release_after_record_fails(tmp_path):
    write_case(str(tmp_path))
    write_scalars(os.path.join(tmp_path, "startup.txt"), {"t_enable_a": ENABLE, "t_release_b": STOP, "t_stop_a": STOP, "t_stop_b": STOP})
    with pytest.raises(MeasurementError, match="t_release_b"):
        startup.measure(str(tmp_path), "startup")


def test_latch_starts_offset(tmp_path):
    # A latched start holds the IF nodes apart at t = 0, which the latch bench must accept
    time = time_grid(STOP, step=6e-12)
    write_run(os.path.join(tmp_path, "latch.dat"), time, growth(time, FINAL_I, 8e-9),
              growth(time, FINAL_Q, 8e-9), np.full_like(time, -90.0), offset=0.2)
    write_scalars(os.path.join(tmp_path, "latch.txt"), {"t_stop": STOP})
    figures = startup.measure(str(tmp_path), "latch")
    assert abs(figures["latch_lock_ns"] * 1e-9 - growth_lock(FINAL_I, 8e-9)) <= CYCLE
    assert figures["latch_amp_mv"] == pytest.approx(FINAL_Q * 1e3, rel=0.01)


def test_missing_run_fails(tmp_path):
    write_case(str(tmp_path))
    os.remove(os.path.join(tmp_path, "startup_b.dat"))
    with pytest.raises(MeasurementError, match="missing"):
        startup.measure(str(tmp_path), "startup")


def test_module_runs(tmp_path):
    write_case(str(tmp_path))
    result = run_module("kagami.startup", tmp_path, "startup")
    assert result.returncode == 0, result.stderr
    assert set(parse_figures(result.stdout)) == {"lock_ns", "lock_a_ns", "lock_b_ns", "phase_err_deg", "amp_mv",
                                                  "op_offset_mv"}
    time = time_grid(STOP, step=6e-12)
    write_run(os.path.join(tmp_path, "latch.dat"), time, growth(time, FINAL_I, 8e-9),
              growth(time, FINAL_Q, 8e-9), np.full_like(time, -90.0))
    write_scalars(os.path.join(tmp_path, "latch.txt"), {"t_stop": STOP})
    result = run_module("kagami.startup", tmp_path, "latch")
    assert result.returncode == 0, result.stderr
    assert set(parse_figures(result.stdout)) == {"latch_lock_ns", "latch_amp_mv"}


def test_module_run_never_locked_exits_zero(tmp_path):
    write_case(str(tmp_path), final_phase=-84.0)
    result = run_module("kagami.startup", tmp_path, "startup")
    assert result.returncode == 0, result.stderr
    assert "never locks" in result.stderr
    assert parse_figures(result.stdout)["lock_ns"] == NEVER_LOCKED_NS


def test_module_run_needs_mode(tmp_path):
    write_case(str(tmp_path))
    assert run_module("kagami.startup", tmp_path).returncode != 0
    assert run_module("kagami.startup", tmp_path, "warmup").returncode != 0
