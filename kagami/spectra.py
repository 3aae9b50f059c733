# Waveform analysis on ngspice time grids
import numpy as np

from kagami.records import MeasurementError

MIN_POINTS = 4096
MAX_POINTS = 1 << 21
COHERENCE_CYCLES = 0.01


def wrap_degrees(angle):
    return (np.asarray(angle) + 180.0) % 360.0 - 180.0


def check_window(time, start, stop):
    slack = 1e-6 * (stop - start)
    if stop <= start:
        raise MeasurementError(f"empty window {start:.4g} s to {stop:.4g} s")
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(
            f"window {start * 1e9:.3f} ns to {stop * 1e9:.3f} ns lies outside the record "
            f"({time[0] * 1e9:.3f} ns to {time[-1] * 1e9:.3f} ns)")


def uniform(time, values, start, stop):
    # Resample four times as densely as the solver stepped, so that the grid adds no error of its own
    check_window(time, start, stop)
    native = np.count_nonzero((time >= start) & (time <= stop))
    count = int(np.clip(4 * native, MIN_POINTS, MAX_POINTS))
    grid = start + (stop - start) * np.arange(count) / count
    return grid, np.interp(grid, time, values)


def hann(count):
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)


def phasor(time, values, freq, start, stop):
    # Complex amplitude A exp(j phi) of A cos(2 pi f t + phi), with t absolute
    cycles = freq * (stop - start)
    if cycles < 2 - COHERENCE_CYCLES or abs(cycles - round(cycles)) > COHERENCE_CYCLES:
        raise MeasurementError(
            f"window holds {cycles:.4f} periods of {freq / 1e6:.4f} MHz, "
            "not a whole number of two or more (not coherent)")
    grid, samples = uniform(time, values, start, stop)
    window = hann(len(grid))
    return 2 * np.sum(window * samples * np.exp(-2j * np.pi * freq * grid)) / np.sum(window)


def period_spread(time, values, freq, start, periods):
    # Compare the tone in each single period, so that a record that is not periodic at freq shows up
    parts = []
    for index in range(periods):
        begin = start + index / freq
        grid, samples = uniform(time, values, begin, begin + 1 / freq)
        # Fit the mean and the tone together because a one-period window cannot keep them apart
        weight = hann(len(grid))
        angle = 2 * np.pi * freq * grid
        basis = np.column_stack((np.ones_like(grid), np.cos(angle), np.sin(angle)))
        normal = basis.T @ (weight[:, None] * basis)
        level, cosine, sine = np.linalg.solve(normal, basis.T @ (weight * samples))
        parts.append(cosine - 1j * sine)
    parts = np.array(parts)
    size = np.mean(np.abs(parts))
    if size == 0:
        raise MeasurementError(f"no signal at {freq / 1e6:.4f} MHz")
    return float(np.max(np.abs(parts - parts[0])) / size)


def mean(time, values, start, stop):
    return float(np.mean(uniform(time, values, start, stop)[1]))


def amplitude(time, values, start, stop):
    # Peak of the equivalent sinusoid, from the RMS about the mean
    return float(np.sqrt(2) * np.std(uniform(time, values, start, stop)[1]))


def minimum(time, values, start, stop):
    check_window(time, start, stop)
    inside = values[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, values)
    return float(min(np.min(inside, initial=np.inf), np.min(ends)))


def rising_crossings(time, values, start, stop):
    check_window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    v = values[inside]
    hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[hits] - v[hits] * (t[hits + 1] - t[hits]) / (v[hits + 1] - v[hits])


def crossing_frequency(time, values, start, stop):
    crossings = rising_crossings(time, values, start, stop)
    if len(crossings) < 3:
        raise MeasurementError(
            f"{len(crossings)} rising zero crossings between {start * 1e9:.3f} ns "
            f"and {stop * 1e9:.3f} ns, too few for a frequency")
    return float((len(crossings) - 1) / (crossings[-1] - crossings[0]))


def cycle_phases(time, reference, signal, start, stop):
    # Each cycle runs between rising crossings of the reference; a lagging signal gives a negative phase
    edges = rising_crossings(time, reference, start, stop)
    others = rising_crossings(time, signal, start, stop)
    begin, end = edges[:-1], edges[1:]
    phase = np.full(len(begin), np.nan)
    if len(others) == 0:
        return begin, end, phase
    first = np.searchsorted(others, begin, side="left")
    found = first < len(others)
    crossing = others[np.minimum(first, len(others) - 1)]
    after = others[np.minimum(first + 1, len(others) - 1)]
    single = found & (crossing < end) & ((first + 1 >= len(others)) | (after >= end))
    delay = (crossing - begin) / (end - begin)
    phase[single] = wrap_degrees(-360.0 * delay[single])
    return begin, end, phase


def circular_mean(angles):
    return float(np.degrees(np.angle(np.mean(np.exp(1j * np.radians(angles))))))


def crossing_phase(time, reference, signal, start, stop):
    begin, _, phase = cycle_phases(time, reference, signal, start, stop)
    if len(begin) < 2:
        raise MeasurementError("fewer than two cycles for a phase")
    missing = np.count_nonzero(np.isnan(phase))
    if missing:
        raise MeasurementError(
            f"{missing} of {len(phase)} cycles lack exactly one crossing of the second tank (not locked)")
    return circular_mean(phase)


def cycle_amplitudes(time, values, begin, end):
    # Half the peak-to-peak swing within each cycle
    low = np.searchsorted(time, begin, side="left")
    high = np.searchsorted(time, end, side="right")
    result = np.empty(len(begin))
    for index, (first, last) in enumerate(zip(low, high)):
        span = values[first:last]
        result[index] = 0.5 * (np.max(span) - np.min(span)) if len(span) else 0.0
    return result
