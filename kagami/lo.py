# LO tuning range bench
import os
import sys

from kagami.records import MeasurementError, check_span, progress, read_scalars, read_wave, run
from kagami.rx import IF_NODES, TANKS, check_lo, check_operating_point

WAVE = ("time",) + TANKS + IF_NODES
TUNE_LOW = 0.1
TUNE_HIGH = 1.1
TUNE_TOLERANCE = 1e-3
SETTLED = 10e-9
BAND_LOW = 2400.0
BAND_HIGH = 2483.5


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


def measure(folder):
    wave_path = os.path.join(folder, "lo.dat")
    scalar_path = os.path.join(folder, "lo.txt")
    scalars = read_scalars(scalar_path, ("states", "t_state"))
    states = schedule(scalars, scalar_path)
    t_state = scalars["t_state"]
    if t_state <= SETTLED:
        raise MeasurementError(f"{scalar_path}: t_state {t_state:g} s leaves no settled 10 ns")
    progress(f"lo: reading {wave_path}")
    wave = read_wave(wave_path, WAVE)
    check_span(wave, wave_path, len(states) * t_state)
    check_operating_point(wave, wave_path)

    # Measure each state over the last 10 ns of its slot
    ends = {}
    for index, (code, vtune) in enumerate(states):
        stop = (index + 1) * t_state
        frequency, _ = check_lo(wave, stop - SETTLED, stop, f"lo state {index}")
        progress(f"lo: state {index} code {code} vtune {vtune:.3f} V at {frequency / 1e6:.2f} MHz")
        for end, level in (("low", TUNE_LOW), ("high", TUNE_HIGH)):
            if abs(vtune - level) <= TUNE_TOLERANCE:
                if (code, end) in ends:
                    raise MeasurementError(f"{scalar_path}: code {code} at vtune {level} V twice")
                ends[(code, end)] = frequency / 1e6

    # Pick the code with the most margin at both band edges
    codes = sorted({code for code, _ in states})
    figures = {}
    best = None
    for code in codes:
        for end in ("low", "high"):
            if (code, end) not in ends:
                raise MeasurementError(f"{scalar_path}: code {code} has no {end} tuning state")
        low, high = ends[(code, "low")], ends[(code, "high")]
        margin = min(BAND_LOW - low, high - BAND_HIGH)
        if best is None or margin > best[1]:
            best = (code, margin)
        figures[f"f_low_mhz_{code}"] = low
        figures[f"f_high_mhz_{code}"] = high
    code = best[0]
    progress(f"lo: best code {code} with {best[1]:.2f} MHz margin")
    return {
        "f_low_mhz": ends[(code, "low")],
        "f_high_mhz": ends[(code, "high")],
        "best_code": code,
        **figures,
    }


if __name__ == "__main__":
    sys.exit(run("lo", measure))
