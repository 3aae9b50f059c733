# Settling of bench s11's trim steps and analysed window
import argparse
import os
import sys

import numpy as np

from kagami import s11, spectra
from kagami.records import MeasurementError, progress, read_scalars, read_wave
from kagami.rx import check_lo, tanks

WINDOW = 250e-9
READ_CYCLES = 50
WAIT_STEP = 2e-9
SETTLE_STEP = 5e-9
DRIFT_WINDOW = 20e-9
TONE_PERIOD = 125e-9
PHASE_BIN = 1e-9
SETTLE_MARGIN = 8e-9


def cycles_frequency(time, values, start, cycles):
    # Read as the deck's meas does, over whole cycles from the first rising crossing after start
    crossings = spectra.rising_crossings(time, values, start, time[-1])
    if len(crossings) < cycles + 1:
        raise MeasurementError(f"fewer than {cycles + 1} rising crossings after {start * 1e9:.2f} ns")
    return cycles / (crossings[cycles] - crossings[0]), crossings[cycles]


def step_times(scalars, given, path):
    if given:
        return [float(text) for text in given.split(",")]
    names = ("t_step1", "t_step2", "t_step3")
    missing = [name for name in names if name not in scalars]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}; give the step times with --steps")
    return [scalars[name] for name in names]


def study_follow(time, tank, steps):
    # Show the LO cycle by cycle, averaged over each nanosecond, from 4 ns before each step
    for index, step in enumerate(steps, 1):
        crossings = spectra.rising_crossings(time, tank, step - 4e-9, step + 12e-9)
        frequency = 1 / np.diff(crossings)
        middle = (crossings[1:] + crossings[:-1]) / 2 - step
        values = []
        for offset in range(-4, 12):
            chosen = (middle >= offset * 1e-9) & (middle < (offset + 1) * 1e-9)
            values.append(f"{frequency[chosen].mean() / 1e6:.1f}" if np.any(chosen) else "-")
        print(f"step {index} at {step * 1e9:.1f} ns, LO in MHz each ns from -4 ns: " + " ".join(values))


def study_waits(time, tank, steps):
    # Read 50 cycles from each wait after the first two steps, against the longest wait that the record holds
    for index, step in enumerate(steps[:2], 1):
        limit = steps[index] if index < len(steps) else time[-1]
        readings = []
        wait = WAIT_STEP
        while True:
            frequency, end = cycles_frequency(time, tank, step + wait, READ_CYCLES)
            if end > limit:
                break
            readings.append((wait, frequency))
            wait += WAIT_STEP
        if not readings:
            raise MeasurementError(f"no whole reading after step {index} at {step * 1e9:.1f} ns")
        last = readings[-1][1]
        print(f"step {index} at {step * 1e9:.1f} ns: 50-cycle reading against a wait of "
              f"{readings[-1][0] * 1e9:.0f} ns ({last / 1e6:.3f} MHz)")
        for wait, frequency in readings:
            print(f"  wait {wait * 1e9:4.0f} ns  {frequency / 1e6:9.3f} MHz  {(frequency - last) / 1e6:+7.3f} MHz")


def study_settle(wave, tones, final, stop):
    # Measure the window as bench s11 does, from each settle after the last step
    time = wave["time"]
    rows = []
    settle = 0.0
    while final + settle + WINDOW <= stop * (1 + 1e-9):
        start = final + settle
        f_lo, _ = check_lo(wave, start, start + WINDOW, "s11 study")
        figures = [s11.reflection(time, wave["vport"], wave["iport"], tone, start, start + WINDOW)
                   for tone in tones]
        rows.append((settle, f_lo, figures))
        settle += SETTLE_STEP
    if not rows:
        raise MeasurementError("the record holds no window after the last step")
    last = rows[-1]
    print(f"window after the last step at {final * 1e9:.1f} ns, against the settle of {last[0] * 1e9:.0f} ns")
    print("  settle      LO (MHz)   " + "  ".join(f"{tone / 1e6:>14.0f}" for tone in tones) + "   worst (dB)")
    for settle, f_lo, figures in rows:
        print(f"  {settle * 1e9:4.0f} ns  {f_lo / 1e6:9.3f} ({(f_lo - last[1]) / 1e6:+6.3f})  "
              + "  ".join(f"{value:6.2f} ({value - old:+5.2f})" for value, old in zip(figures, last[2]))
              + f"  {max(figures):6.2f} ({max(figures) - max(last[2]):+5.2f})")


def study_drift(time, tank, final, stop):
    # Show the LO in 20 ns windows from the last step to the record's end
    print("LO after the last step")
    start = final
    while start + DRIFT_WINDOW <= stop * (1 + 1e-9):
        frequency = spectra.crossing_frequency(time, tank, start, start + DRIFT_WINDOW)
        print(f"  {(start - final) * 1e9:4.0f} to {(start - final + DRIFT_WINDOW) * 1e9:4.0f} ns  "
              f"{frequency / 1e6:9.3f} MHz")
        start += DRIFT_WINDOW


def phase_errors(folder, given):
    # Error of a 50-cycle reading against the window's LO, by its start within the tones' period
    scalar_path = os.path.join(folder, "s11.txt")
    scalars = read_scalars(scalar_path, ("t_start", "t_stop"))
    final = step_times(scalars, given, scalar_path)[2]
    progress(f"s11 study: reading {folder}")
    wave = read_wave(os.path.join(folder, "s11.dat"), s11.WAVE)
    time = wave["time"]
    tank = tanks(wave)[0]
    window_lo = spectra.crossing_frequency(time, tank, scalars["t_start"], scalars["t_stop"])
    crossings = spectra.rising_crossings(time, tank, final + SETTLE_MARGIN, time[-1])
    starts = crossings[:-READ_CYCLES]
    errors = READ_CYCLES / (crossings[READ_CYCLES:] - starts) - window_lo
    bins = np.floor((starts % TONE_PERIOD) / PHASE_BIN).astype(int)
    count = int(round(TONE_PERIOD / PHASE_BIN))
    return [errors[bins == index].mean() if np.any(bins == index) else np.nan for index in range(count)]


def print_phases(folders, given):
    columns = [phase_errors(folder, given) for folder in folders]
    print("error of a 50-cycle reading against the window's LO (MHz), by its start within the 125 ns "
          "period of the tones, from 8 ns after the last step")
    for index, folder in enumerate(folders):
        print(f"  column {index + 1}: {folder}")
    print("  start  " + " ".join(f"{index + 1:>7d}" for index in range(len(folders))))
    for row in range(len(columns[0])):
        print(f"  {row * PHASE_BIN * 1e9:3.0f} ns " + " ".join(f"{column[row] / 1e6:+7.2f}" for column in columns))


def study(folder, given):
    scalar_path = os.path.join(folder, "s11.txt")
    scalars = read_scalars(scalar_path, ("t_start", "t_stop"))
    tones = s11.tone_frequencies(scalars, scalar_path)
    steps = step_times(scalars, given, scalar_path)
    progress(f"s11 study: reading {folder}")
    wave = read_wave(os.path.join(folder, "s11.dat"), s11.WAVE)
    time = wave["time"]
    tank = tanks(wave)[0]
    stop = scalars["t_stop"]
    print(f"== {folder}")
    study_follow(time, tank, steps)
    study_waits(time, tank, steps)
    study_settle(wave, tones, steps[2], stop)
    study_drift(time, tank, steps[2], stop)
    start = scalars["t_start"]
    f_lo, _ = check_lo(wave, start, stop, "s11 study")
    print(f"bench window {start * 1e9:.1f} to {stop * 1e9:.1f} ns: LO {f_lo / 1e6:.3f} MHz")


def main():
    parser = argparse.ArgumentParser(description="Settling of bench s11's trim steps and analysed window")
    parser.add_argument("folders", nargs="+", help="run folders of bench s11")
    parser.add_argument("--steps", help="the three vtune step times in s, for a record whose s11.txt lacks them")
    parser.add_argument("--phases", action="store_true",
                        help="print the 50-cycle reading error by its start within the tones' period instead")
    arguments = parser.parse_args()
    if arguments.phases:
        try:
            print_phases(arguments.folders, arguments.steps)
        except MeasurementError as error:
            print(error, file=sys.stderr)
            return 1
        return 0
    status = 0
    for folder in arguments.folders:
        try:
            study(folder, arguments.steps)
        except MeasurementError as error:
            print(f"{folder}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
