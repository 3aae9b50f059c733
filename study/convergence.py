# Integration convergence study
import os
import re
import sys

from kagami import spectra
from kagami.records import MeasurementError, progress, read_scalars, read_wave, run
from kagami.rx import WAVE, conversion

METHODS = {0: "gear", 1: "trap"}
LO_TOLERANCE = 1e-3
GAIN_TOLERANCE_DB = 0.05
ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")
DRIFT_WINDOWS = ((25e-9, 50e-9), (50e-9, 100e-9), (100e-9, 150e-9), (150e-9, 200e-9), (200e-9, 260e-9))


def measure_step(folder, scalars, index):
    f_rf = scalars[f"f_rf_{index}"]
    v_avail = scalars[f"v_avail_{index}"]
    label = f"{METHODS[int(scalars['method'])]} {scalars[f'step_{index}'] * 1e12:g} ps"
    settle = read_wave(os.path.join(folder, f"settle_{index}.dat"), ("time", "vlo"))
    drift = [spectra.crossing_frequency(settle["time"], settle["vlo"], start, stop)
             for start, stop in DRIFT_WINDOWS]
    wave = read_wave(os.path.join(folder, f"main_{index}.dat"), WAVE)
    result = conversion(wave, f_rf, v_avail, label)

    # Compare the LO with the tone on against the settle run over the same window
    alone = spectra.crossing_frequency(settle["time"], settle["vlo"], result["start"], result["stop"])
    progress(f"{label}: LO with no RF " + ", ".join(
        f"{start * 1e9:.0f}-{stop * 1e9:.0f} ns {value / 1e6:.2f}" for (start, stop), value
        in zip(DRIFT_WINDOWS, drift)) + f" MHz; pulled by {(result['f_lo'] - alone) / 1e6:+.2f} MHz")
    return {
        "step_ps": scalars[f"step_{index}"] * 1e12,
        "lo_mhz": result["f_lo"] / 1e6,
        "gain_db": result["gain"],
        "if_mhz": result["f_if"] / 1e6,
        "drift_mhz": (drift[-1] - drift[1]) / 1e6,
        "pull_mhz": (result["f_lo"] - alone) / 1e6,
    }


def analysis_times(folder):
    # ngspice reports each transient's time, settle and main run in turn
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise MeasurementError(f"missing file {path}")
    with open(path) as handle:
        return [float(value) for value in ANALYSIS_TIME.findall(handle.read())]


def measure(folder):
    scalars = read_scalars(os.path.join(folder, "study.txt"), ("method",))
    if int(scalars["method"]) not in METHODS:
        raise MeasurementError(f"{folder}: unknown method {scalars['method']:g}")
    count = 0
    while f"v_avail_{count}" in scalars:
        count += 1
    if count < 2:
        raise MeasurementError(f"{folder}: fewer than two steps finished")
    steps = [measure_step(folder, scalars, index) for index in range(count)]
    times = analysis_times(folder)
    if len(times) < 2 * count:
        raise MeasurementError(f"{folder}: {len(times)} analysis times for {count} steps")
    for index, step in enumerate(steps):
        step["cpu_s"] = times[2 * index] + times[2 * index + 1]

    # Mark each step whose halving moves the LO and the gain by less than the tolerances
    figures = {}
    for index, step in enumerate(steps):
        for name in ("lo_mhz", "gain_db", "if_mhz", "drift_mhz", "pull_mhz", "cpu_s"):
            figures[f"{name}_{index}"] = step[name]
        figures[f"step_ps_{index}"] = step["step_ps"]
        if index + 1 < count:
            half = steps[index + 1]
            lo_move = abs(half["lo_mhz"] - step["lo_mhz"]) / step["lo_mhz"]
            gain_move = abs(half["gain_db"] - step["gain_db"])
            converged = lo_move < LO_TOLERANCE and gain_move < GAIN_TOLERANCE_DB
            figures[f"converged_{index}"] = int(converged)
            progress(f"{step['step_ps']:g} ps to {half['step_ps']:g} ps: LO moves {lo_move * 100:.3f} "
                     f"percent, gain {gain_move:.3f} dB, {'converged' if converged else 'not converged'}")
    return figures


if __name__ == "__main__":
    sys.exit(run("convergence", measure))
