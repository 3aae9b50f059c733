# Start-up and latch benches
import math
import os
import sys

import numpy as np

from kagami import spectra
from kagami.records import MeasurementError, check_span, progress, read_scalars, read_wave, run, write_number_raw
from kagami.rx import IF_NODES, TANKS, SWING_LIMIT, check_operating_point, tanks

WAVE = ("time",) + TANKS + IF_NODES
FINAL = 20e-9
AMPLITUDE_BAND = 0.2
PHASE_BAND = 5.0
TARGET_PHASE = -90.0
MIN_FINAL_CYCLES = 5
# A lock is read on the record and on the same record cut 20 and 40 ns short, and counts only when the
# three agree within 2 ns, 1 percent of the 200 ns limit
CUTS = (0.0, 20e-9, 40e-9)
SETTLE_TOLERANCE = 2e-9
# A record that never locks reads 1 ms, thousands of times longer than any record, so that every row
# judging it fails by its figure however short the record was
NEVER_LOCKED = 1e-3


def read_lock(time, tank_i, tank_q, begin, end, label):
    # Judge every LO cycle from begin to end against the values of the 20 ns before end
    starts, stops, phase = spectra.cycle_phases(time, tank_i, tank_q, begin, end)
    amp_i = spectra.cycle_amplitudes(time, tank_i, starts, stops)
    amp_q = spectra.cycle_amplitudes(time, tank_q, starts, stops)

    final = starts >= end - FINAL
    if np.count_nonzero(final) < MIN_FINAL_CYCLES:
        raise MeasurementError(f"{label}: {np.count_nonzero(final)} LO cycles in the last 20 ns, nothing oscillates")
    if np.any(np.isnan(phase[final])):
        raise MeasurementError(f"{label}: I and Q tanks are not at one frequency in the last 20 ns")
    final_i = float(np.mean(amp_i[final]))
    final_q = float(np.mean(amp_q[final]))
    final_phase = spectra.circular_mean(phase[final])
    if min(final_i, final_q) < SWING_LIMIT:
        raise MeasurementError(
            f"{label}: final tank amplitudes {final_i * 1e3:.1f} and {final_q * 1e3:.1f} mV, nothing oscillates")
    reading = {"final_i": final_i, "final_q": final_q, "final_phase": final_phase, "lock": None}

    # A wrong final sense never locks, and its phase error is still printed
    if not -180 < final_phase < 0:
        reading["why"] = f"final LO phase of Q against I is {final_phase:+.2f} deg, wrong sense"
        return reading

    # A cycle without one Q crossing has no phase and counts as unlocked
    good = ((np.abs(amp_i - final_i) <= AMPLITUDE_BAND * final_i)
            & (np.abs(amp_q - final_q) <= AMPLITUDE_BAND * final_q)
            & (np.abs(spectra.wrap_degrees(phase - TARGET_PHASE)) <= PHASE_BAND))
    if not good[-1]:
        reading["why"] = "the last cycle is outside the bands"
        return reading
    locked = starts[0] - begin if np.all(good) else stops[np.nonzero(~good)[0][-1]] - begin

    # A lock inside the final 20 ns is none, because the final values then hold unsettled cycles
    if begin + locked > end - FINAL:
        reading["why"] = f"lock at {locked * 1e9:.2f} ns falls inside the final 20 ns"
        return reading
    reading["lock"] = locked
    return reading


def judge(wave, begin, label):
    # Count a lock only when the record cut 20 and 40 ns short reads the same lock within the tolerance
    time = wave["time"]
    end = time[-1]
    if end - CUTS[-1] - begin < FINAL:
        raise MeasurementError(f"{label}: {(end - begin) * 1e9:.2f} ns after {begin * 1e9:.2f} ns leaves no "
                               f"final 20 ns in the record cut {CUTS[-1] * 1e9:.0f} ns short")
    tank_i, tank_q = tanks(wave)
    readings = [read_lock(time, tank_i, tank_q, begin, end, label)]
    for cut in CUTS[1:]:
        # A shorter cut that cannot be judged reads no lock, while the whole record's faults stand
        try:
            readings.append(read_lock(time, tank_i, tank_q, begin, end - cut, label))
        except MeasurementError as error:
            readings.append({"lock": None, "why": str(error), "final_i": math.nan, "final_q": math.nan,
                             "final_phase": math.nan})
    for cut, reading in zip(CUTS, readings):
        shown = "none" if reading["lock"] is None else f"{reading['lock'] * 1e9:.2f} ns"
        why = f" ({reading['why']})" if reading["lock"] is None else ""
        progress(f"{label}: cut at {(end - cut) * 1e9:.1f} ns, lock {shown}{why}, final I "
                 f"{reading['final_i'] * 1e3:.1f} mV, Q {reading['final_q'] * 1e3:.1f} mV, "
                 f"phase {reading['final_phase']:+.2f} deg")

    whole = readings[0]
    locks = [reading["lock"] for reading in readings]
    if None in locks:
        why = "not every cut locks"
    elif max(locks) - min(locks) > SETTLE_TOLERANCE:
        why = (f"the cuts read locks {(max(locks) - min(locks)) * 1e9:.2f} ns apart, more than "
               f"{SETTLE_TOLERANCE * 1e9:.0f} ns, so the record is still settling")
    else:
        why = None
    return whole, why


def lock(wave, begin, label):
    whole, why = judge(wave, begin, label)
    locked = whole["lock"]
    if why is not None:
        locked = NEVER_LOCKED
        progress(f"{label}: never locks in {(wave['time'][-1] - begin) * 1e9:.1f} ns, because {why}; lock time "
                 f"set to {NEVER_LOCKED * 1e9:.0f} ns, which stands for no lock")
    progress(f"{label}: lock after {locked * 1e9:.2f} ns, final I {whole['final_i'] * 1e3:.1f} mV, "
             f"Q {whole['final_q'] * 1e3:.1f} mV, phase {whole['final_phase']:+.2f} deg")
    return {
        "lock": locked,
        "phase_error": abs(float(spectra.wrap_degrees(whole["final_phase"] - TARGET_PHASE))),
        "amplitude": min(whole["final_i"], whole["final_q"]),
    }


def measure_startup(folder):
    scalar_path = os.path.join(folder, "startup.txt")
    scalars = read_scalars(scalar_path, ("t_enable_a", "t_release_b", "t_stop_a", "t_stop_b"))
    begins = {"a": scalars["t_enable_a"], "b": scalars["t_release_b"]}
    for run_name, name in (("a", "t_enable_a"), ("b", "t_release_b")):
        if not 0 <= begins[run_name] < scalars[f"t_stop_{run_name}"] - FINAL:
            raise MeasurementError(f"{scalar_path}: {name} {begins[run_name]:g} s leaves no record to judge")
    runs = {}
    offsets = {}
    for run_name in ("a", "b"):
        wave_path = os.path.join(folder, f"startup_{run_name}.dat")
        progress(f"startup: reading {wave_path}")
        wave = read_wave(wave_path, WAVE)
        check_span(wave, wave_path, scalars[f"t_stop_{run_name}"])
        # Run a starts with en low, where both IF nodes sit near vdd, so its first sample only shows
        # that the receiver was off. Run b starts from the operating point with en high, which is
        # where a latched pair would show.
        offsets[run_name] = check_operating_point(wave, wave_path)
        runs[run_name] = lock(wave, begins[run_name], f"startup run {run_name}")
    progress(f"startup: operating point offset {offsets['b'] * 1e3:.2f} mV with en high, "
             f"{offsets['a'] * 1e3:.2f} mV with en low")
    return {
        "lock_ns": max(result["lock"] for result in runs.values()) * 1e9,
        "lock_a_ns": runs["a"]["lock"] * 1e9,
        "lock_b_ns": runs["b"]["lock"] * 1e9,
        "phase_err_deg": max(result["phase_error"] for result in runs.values()),
        "amp_mv": min(result["amplitude"] for result in runs.values()) * 1e3,
        "op_offset_mv": offsets["b"] * 1e3,
    }


def measure_latch(folder):
    scalar_path = os.path.join(folder, "latch.txt")
    wave_path = os.path.join(folder, "latch.dat")
    scalars = read_scalars(scalar_path, ("t_stop",))
    progress(f"latch: reading {wave_path}")
    wave = read_wave(wave_path, WAVE)
    check_span(wave, wave_path, scalars["t_stop"])
    # The run starts from a forced latched state, so its first sample is no operating point to check
    progress("latch: operating point offset not checked, the run starts latched on purpose")
    result = lock(wave, 0.0, "latch run")
    return {"latch_lock_ns": result["lock"] * 1e9, "latch_amp_mv": result["amplitude"] * 1e3}


def write_decision(path, settled):
    write_number_raw(path, "start-up record decision", "decision", "settled", "voltage", int(settled))


def decide(wave_path, begin, decision_path):
    # Tell the deck whether the record so far reads a counted lock, or must run longer
    if os.path.exists(decision_path):
        os.remove(decision_path)
    wave = read_wave(wave_path, WAVE)
    label = f"checkpoint {os.path.basename(wave_path)} at {wave['time'][-1] * 1e9:.1f} ns"
    try:
        _, why = judge(wave, begin, label)
    except MeasurementError as error:
        why = str(error)
    progress(f"{label}: {'settled' if why is None else 'runs on, ' + why}")
    write_decision(decision_path, why is None)


def measure(folder, mode):
    if mode == "startup":
        return measure_startup(folder)
    if mode == "latch":
        return measure_latch(folder)
    raise MeasurementError(f"unknown mode {mode!r}, expected startup or latch")


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "settled":
        decide(sys.argv[2], float(sys.argv[3]), sys.argv[4])
        sys.exit(0)
    if len(sys.argv) != 2:
        print("startup: give the bench, startup or latch", file=sys.stderr)
        sys.exit(2)
    sys.exit(run(sys.argv[1], measure, sys.argv[1]))
