# LO tuning range bench
import os
import sys

import numpy as np

from kagami.records import MeasurementError, check_span, progress, read_scalars, read_wave, run
from kagami.rx import IF_NODES, TANKS, check_lo, check_operating_point

WAVE = ("time",) + TANKS + IF_NODES
STEPPED_WAVE = WAVE + ("vtune",)
TUNE_LOW = 0.1
TUNE_HIGH = 1.1
TUNE_TOLERANCE = 1e-3
SETTLED = 10e-9
BAND_LOW = 2400.0
BAND_HIGH = 2483.5
MARGIN_TIE_MHZ = 0.5
SETTLED_AGREEMENT_MHZ = 2.0
HELD_RUNS = 2


def schedule(scalars, path):
    count = scalars.get("states")
    if count is None or count != round(count) or count < 1:
        raise MeasurementError(f"{path}: no state count")
    states = []
    for index in range(int(count)):
        for key in (f"code_{index}", f"vtune_{index}"):
            if key not in scalars:
                raise MeasurementError(f"{path}: no {key}")
        code = scalars[f"code_{index}"]
        if code != round(code) or code < 0:
            raise MeasurementError(f"{path}: code_{index} is {code:g}")
        states.append((int(code), scalars[f"vtune_{index}"]))
    return states


def tuning_end(vtune):
    for end, level in (("low", TUNE_LOW), ("high", TUNE_HIGH)):
        if abs(vtune - level) <= TUNE_TOLERANCE:
            return end
    return None


def held_runs(folder, scalars, path):
    # Measure the settled runs of the held code over their last 10 ns
    t_settle = scalars["t_settle"]
    if t_settle <= SETTLED:
        raise MeasurementError(f"{path}: t_settle {t_settle:g} s leaves no settled 10 ns")
    held = {}
    for index in range(1, HELD_RUNS + 1):
        key = f"vtune_held_{index}"
        if key not in scalars:
            raise MeasurementError(f"{path}: no {key}")
        end = tuning_end(scalars[key])
        if end is None or end in held:
            raise MeasurementError(f"{path}: {key} is {scalars[key]:g} V, not a free tuning end")
        wave_path = os.path.join(folder, f"lo_held_{index}.dat")
        progress(f"lo: reading {wave_path}")
        wave = read_wave(wave_path, WAVE)
        check_span(wave, wave_path, t_settle)
        check_operating_point(wave, wave_path)
        frequency, _ = check_lo(wave, t_settle - SETTLED, t_settle, f"lo held at vtune {scalars[key]:.3f} V")
        held[end] = frequency / 1e6
    return held


def measure(folder):
    wave_path = os.path.join(folder, "lo.dat")
    scalar_path = os.path.join(folder, "lo.txt")
    scalars = read_scalars(scalar_path, ("states", "t_lead", "t_state", "held_code", "t_settle"))
    states = schedule(scalars, scalar_path)
    t_lead, t_state = scalars["t_lead"], scalars["t_state"]
    if t_state <= SETTLED or t_lead < 0:
        raise MeasurementError(
            f"{scalar_path}: t_state {t_state:g} s and t_lead {t_lead:g} s leave no settled 10 ns")
    progress(f"lo: reading {wave_path}")
    wave = read_wave(wave_path, STEPPED_WAVE)
    check_span(wave, wave_path, t_lead + len(states) * t_state)
    check_operating_point(wave, wave_path)

    # Measure each state over the last 10 ns of its slot
    ends = {}
    for index, (code, vtune) in enumerate(states):
        stop = t_lead + (index + 1) * t_state
        frequency, _ = check_lo(wave, stop - SETTLED, stop, f"lo state {index}")
        progress(f"lo: state {index} code {code} vtune {vtune:.3f} V at {frequency / 1e6:.2f} MHz")
        end = tuning_end(vtune)
        if end is not None:
            if (code, end) in ends:
                raise MeasurementError(f"{scalar_path}: code {code} at vtune {vtune:.3f} V twice")
            ends[(code, end)] = frequency / 1e6

    # Pick the code with the most margin at both band edges
    codes = sorted({code for code, _ in states})
    figures = {}
    margins = {}
    for code in codes:
        for end in ("low", "high"):
            if (code, end) not in ends:
                raise MeasurementError(f"{scalar_path}: code {code} has no {end} tuning state")
        low, high = ends[(code, "low")], ends[(code, "high")]
        margins[code] = min(BAND_LOW - low, high - BAND_HIGH)
        figures[f"f_low_mhz_{code}"] = low
        figures[f"f_high_mhz_{code}"] = high
    best = max(codes, key=lambda code: margins[code])
    progress(f"lo: best code {best} with {margins[best]:.2f} MHz margin")

    # Check the stepped reading of the code that the bench held against its settled runs
    held_code = scalars["held_code"]
    if held_code != round(held_code) or int(held_code) not in margins:
        raise MeasurementError(f"{scalar_path}: held code {held_code:g} is not a stepped code")
    held_code = int(held_code)
    if margins[held_code] < margins[best] - MARGIN_TIE_MHZ:
        raise MeasurementError(
            f"{scalar_path}: the bench held code {held_code} ({margins[held_code]:.2f} MHz margin), "
            f"but code {best} has {margins[best]:.2f} MHz")
    held = held_runs(folder, scalars, scalar_path)
    errors = {}
    for end in ("low", "high"):
        errors[end] = held[end] - ends[(held_code, end)]
        progress(f"lo: code {held_code} {end} end settled at {held[end]:.2f} MHz, "
                 f"stepped {ends[(held_code, end)]:.2f} MHz")
        if abs(errors[end]) > SETTLED_AGREEMENT_MHZ:
            raise MeasurementError(
                f"code {held_code} at the {end} tuning end reads {ends[(held_code, end)]:.2f} MHz "
                f"stepped and {held[end]:.2f} MHz settled, more than 2 MHz apart; lengthen the states")
    # Take the varactor gate (tank node) against vtune and the grounded bulk over every state
    varactor = max(float(np.max(np.abs(wave[tank] - other)))
                   for tank in TANKS for other in (wave["vtune"], 0.0))
    return {
        "f_low_mhz": held["low"],
        "f_high_mhz": held["high"],
        "best_code": held_code,
        "settle_error_low_mhz": errors["low"],
        "settle_error_high_mhz": errors["high"],
        "vmax_gate_varactor_v": varactor,
        **figures,
    }


if __name__ == "__main__":
    sys.exit(run("lo", measure))
