# Error of the bank code search against the code held from power-up
import os
import sys

import numpy as np

from kagami import spectra
from kagami.records import MeasurementError, progress, read_scalars, read_wave, run
from kagami.rx import CODES, SEARCH_TARGET

SLOT = 15e-9
READ_DELAY = 8e-9
READ_CYCLES = 10
WINDOW = 20e-9
# bench rx at 20 MHz: the 60 ns settle and two IF periods, and its LO reading from the settle's end;
# below 16 MHz: its LO reading from 250 ns, and the earlier starts that were weighed against it
BENCH_WINDOW = (60e-9, 160e-9)
BENCH_FIF = 20e6
READ_CYCLES_MAIN = 100
PLACEMENT_STARTS = (150e-9, 200e-9, 250e-9)
STEP_OFFSETS = np.arange(2, 11) * 1e-9


def cycles_frequency(time, values, start, cycles):
    # Frequency over a number of cycles from the first rising crossing after start, as the deck's meas reads it
    crossings = spectra.rising_crossings(time, values, start, time[-1])
    if len(crossings) < cycles + 1:
        raise MeasurementError(f"fewer than {cycles + 1} rising crossings after {start * 1e9:.2f} ns")
    return cycles / (crossings[cycles] - crossings[0]), crossings[cycles]


def measure(folder):
    search = read_scalars(os.path.join(folder, "search.txt"), ("code",) + tuple(f"f_code{k}" for k in range(CODES)))
    held_scalars = read_scalars(os.path.join(folder, "held.txt"), ("t_hold",))
    stepped = read_wave(os.path.join(folder, "search.dat"), ("time", "vlo", "a0", "a1", "a2"))
    held = read_wave(os.path.join(folder, "held.dat"), ("time", "vlo", "a0", "a1", "a2"))
    if held["time"][-1] < held_scalars["t_hold"] * (1 - 1e-6):
        raise MeasurementError(f"held run ends at {held['time'][-1] * 1e9:.2f} ns of {held_scalars['t_hold'] * 1e9:.2f} ns")
    code = int(search["code"])
    readings = np.array([search[f"f_code{k}"] for k in range(CODES)])
    nearest = int(np.argmin(np.abs(readings - SEARCH_TARGET)))
    if nearest != code:
        raise MeasurementError(f"the search chose code {code}, but code {nearest} reads nearer the target")
    f_search = readings[code]

    # Read every code again from the record; the deck's meas may start one cycle apart while the LO still moves
    again = [cycles_frequency(stepped["time"], stepped["vlo"], k * SLOT + READ_DELAY, READ_CYCLES)[0] for k in range(CODES)]
    progress("search readings, deck less record (kHz): "
             + ", ".join(f"{(readings[k] - again[k]) / 1e3:+.1f}" for k in range(CODES)))
    progress(f"search: code {code} at {f_search / 1e6:.3f} MHz")

    # Step the held run's LO through successive windows
    figures = {"code": code, "f_search_mhz": f_search / 1e6}
    time, lo = held["time"], held["vlo"]
    progress(f"{'window (ns)':>14} {'LO (MHz)':>10} {'less search':>12} {'less last':>10}")
    starts = np.arange(WINDOW, held_scalars["t_hold"] - WINDOW / 2, WINDOW)
    windows = [(start, min(start + WINDOW, held_scalars["t_hold"])) for start in starts]
    readings_held = [spectra.crossing_frequency(time, lo, start, stop) for start, stop in windows]
    last = readings_held[-1]
    for (start, stop), value in zip(windows, readings_held):
        progress(f"{start * 1e9:6.0f} to {stop * 1e9:4.0f} {value / 1e6:10.3f} {(value - f_search) / 1e6:+12.3f} "
                 f"{(value - last) / 1e6:+10.3f}")

    # Compare the search with the held LO over the bench's windows
    bench = spectra.crossing_frequency(time, lo, *BENCH_WINDOW)
    figures["error_bench_window_mhz"] = (bench - f_search) / 1e6
    progress(f"search reading {f_search / 1e6:.3f} MHz, held LO over {BENCH_WINDOW[0] * 1e9:.0f} to "
             f"{BENCH_WINDOW[1] * 1e9:.0f} ns {bench / 1e6:.3f} MHz ({figures['error_bench_window_mhz']:+.3f} MHz)")

    # Size a 20 MHz record from the reading at the settle's end, as bench rx does, and read its window
    settle = BENCH_WINDOW[0]
    reading, _ = cycles_frequency(time, lo, settle, READ_CYCLES_MAIN)
    end = settle + 2 / (f_search + BENCH_FIF - reading)
    window = spectra.crossing_frequency(time, lo, settle, end)
    figures["read_60ns_error_mhz"] = (window - reading) / 1e6
    progress(f"held LO over {READ_CYCLES_MAIN} cycles from {settle * 1e9:.0f} ns {reading / 1e6:.3f} MHz, over the "
             f"record's {settle * 1e9:.0f} to {end * 1e9:.1f} ns {window / 1e6:.3f} MHz "
             f"({figures['read_60ns_error_mhz']:+.3f} MHz)")

    # Follow the held LO after each reading that a tone could be placed from
    for start in PLACEMENT_STARTS:
        reading, end = cycles_frequency(time, lo, start, READ_CYCLES_MAIN)
        later = [value for (first, _), value in zip(windows, readings_held) if first >= end]
        rest = spectra.crossing_frequency(time, lo, end, held_scalars["t_hold"])
        name = f"drift_after_{start * 1e9:.0f}ns"
        figures[f"{name}_mhz"] = (rest - reading) / 1e6
        figures[f"{name}_worst_mhz"] = max((value - reading for value in later), key=abs) / 1e6
        progress(f"held LO over {READ_CYCLES_MAIN} cycles from {start * 1e9:.0f} ns {reading / 1e6:.3f} MHz, from "
                 f"{end * 1e9:.1f} ns to the end {rest / 1e6:.3f} MHz ({figures[f'{name}_mhz']:+.3f} MHz), worst "
                 f"later 20 ns window {figures[f'{name}_worst_mhz']:+.3f} MHz")

    # Compare each reading after the chosen code's step with the held code at the same time
    step = code * SLOT
    progress(f"{'after step (ns)':>15} {'search (MHz)':>13} {'held (MHz)':>11} {'difference':>11} "
             + " ".join(f"{'a' + str(bit) + ' mean, step/held (V)':>18}" for bit in range(3)))
    for offset in STEP_OFFSETS:
        start = step + offset
        searched, end = cycles_frequency(stepped["time"], stepped["vlo"], start, READ_CYCLES)
        if end > step + SLOT:
            break
        settled, _ = cycles_frequency(time, lo, start, READ_CYCLES)
        plates = " ".join(
            f"{spectra.mean(stepped['time'], stepped[f'a{bit}'], start, end):8.3f}/"
            f"{spectra.mean(time, held[f'a{bit}'], start, end):<9.3f}" for bit in range(3))
        progress(f"{offset * 1e9:15.0f} {searched / 1e6:13.3f} {settled / 1e6:11.3f} "
                 f"{(searched - settled) / 1e6:+11.3f} {plates}")
        figures[f"step_error_{offset * 1e9:.0f}ns_mhz"] = (searched - settled) / 1e6
    return figures


if __name__ == "__main__":
    sys.exit(run("search_error", measure))
