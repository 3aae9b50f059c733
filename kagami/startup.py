# Start-up and latch benches
import os
import sys

import numpy as np

from kagami import spectra
from kagami.records import MeasurementError, check_span, progress, read_scalars, read_wave, run
from kagami.rx import IF_NODES, TANKS, SWING_LIMIT, check_operating_point, tanks

WAVE = ("time",) + TANKS + IF_NODES
FINAL = 20e-9
AMPLITUDE_BAND = 0.2
PHASE_BAND = 5.0
TARGET_PHASE = -90.0
MIN_FINAL_CYCLES = 5
# A record that never locks reads 1 ms, thousands of times longer than any record, so that every row
# judging it fails by its figure however short the record was
NEVER_LOCKED = 1e-3


def lock(wave, begin, label):
    # Judge every LO cycle from begin on against the final values
    time = wave["time"]
    end = time[-1]
    if end - begin < FINAL:
        raise MeasurementError(f"{label}: {(end - begin) * 1e9:.2f} ns after {begin * 1e9:.2f} ns is too short")
    tank_i, tank_q = tanks(wave)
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
    # A wrong final sense is a measured failure: the run never locks, and its phase error is printed
    wrong_sense = not -180 < final_phase < 0
    if wrong_sense:
        progress(f"{label}: final LO phase of Q against I is {final_phase:+.2f} deg, wrong sense")

    # A cycle without one Q crossing has no phase and counts as unlocked
    good = ((np.abs(amp_i - final_i) <= AMPLITUDE_BAND * final_i)
            & (np.abs(amp_q - final_q) <= AMPLITUDE_BAND * final_q)
            & (np.abs(spectra.wrap_degrees(phase - TARGET_PHASE)) <= PHASE_BAND))
    if np.all(good):
        locked = starts[0] - begin
    else:
        locked = stops[np.nonzero(~good)[0][-1]] - begin

    # Count a lock inside the final 20 ns as none, because the final values then hold unsettled cycles
    settled = not wrong_sense and bool(good[-1])
    if settled and begin + locked > end - FINAL:
        progress(f"{label}: lock at {locked * 1e9:.2f} ns falls inside the final 20 ns of the record")
        settled = False
    if not settled:
        locked = NEVER_LOCKED
        progress(f"{label}: never locks in {(end - begin) * 1e9:.1f} ns, lock time set to "
                 f"{NEVER_LOCKED * 1e9:.0f} ns, which stands for no lock")
    progress(f"{label}: lock after {locked * 1e9:.2f} ns, final I {final_i * 1e3:.1f} mV, "
             f"Q {final_q * 1e3:.1f} mV, phase {final_phase:+.2f} deg")
    return {
        "lock": locked,
        "phase_error": abs(float(spectra.wrap_degrees(final_phase - TARGET_PHASE))),
        "amplitude": min(final_i, final_q),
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


def measure(folder, mode):
    if mode == "startup":
        return measure_startup(folder)
    if mode == "latch":
        return measure_latch(folder)
    raise MeasurementError(f"unknown mode {mode!r}, expected startup or latch")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("startup: give the bench, startup or latch", file=sys.stderr)
        sys.exit(2)
    sys.exit(run(sys.argv[1], measure, sys.argv[1]))
