# Waveform analysis tests
import math

import numpy as np
import pytest

from kagami import spectra
from kagami.records import MeasurementError
from synthetic import time_grid

F_IF = 19.96e6
F_LO = 2.44e9
IF_SWING = 8e-3
STOP = 160e-9
START = STOP - 2 / F_IF


def if_phase_with_tone(time, tone, window):
    # Phase of an 8 mV IF carrying a large incoherent tone, from a uniform resampling
    signal = IF_SWING * np.cos(2 * np.pi * F_IF * time + 0.7) + tone * np.cos(2 * np.pi * F_LO * time + 1.1)
    grid, samples = spectra.uniform(time, signal, START, STOP)
    weight = spectra.hann(len(grid)) if window == "hann" else np.ones(len(grid))
    value = 2 * np.sum(weight * samples * np.exp(-2j * np.pi * F_IF * grid)) / np.sum(weight)
    return math.degrees(np.angle(value))


@pytest.mark.parametrize("uniform", [True, False])
def test_phasor_known_tone(uniform):
    time = time_grid(STOP, uniform=uniform)
    value = spectra.phasor(time, 0.3 + 2e-3 * np.cos(2 * np.pi * F_IF * time - 0.5), F_IF, START, STOP)
    assert abs(value) == pytest.approx(2e-3, rel=1e-4)
    assert np.angle(value) == pytest.approx(-0.5, abs=1e-4)


def test_phasor_rejects_incoherent_window():
    time = time_grid(STOP)
    signal = np.cos(2 * np.pi * F_IF * time)
    with pytest.raises(MeasurementError, match="not coherent"):
        spectra.phasor(time, signal, F_IF, STOP - 2.3 / F_IF, STOP)
    with pytest.raises(MeasurementError, match="not coherent"):
        spectra.phasor(time, signal, F_IF, STOP - 1 / F_IF, STOP)


def test_phasor_rejects_window_outside_record():
    time = time_grid(STOP)
    with pytest.raises(MeasurementError, match="outside the record"):
        spectra.phasor(time, np.cos(2 * np.pi * F_IF * time), F_IF, START + 1e-9, STOP + 1e-9)


def test_incoherent_tone_hann_against_rectangular():
    time = time_grid(STOP)
    clean = if_phase_with_tone(time, 0.0, "hann")
    assert clean == pytest.approx(math.degrees(0.7), abs=1e-3)
    hann_shift = abs(if_phase_with_tone(time, 0.2, "hann") - clean)
    rectangular_shift = abs(if_phase_with_tone(time, 0.2, "rectangular") - if_phase_with_tone(time, 0.0, "rectangular"))
    print(f"200 mV tone moves the phase {hann_shift:.5f} deg under Hann, {rectangular_shift:.3f} deg rectangular")
    assert hann_shift < 0.1
    assert rectangular_shift > 0.1


@pytest.mark.parametrize("uniform", [True, False])
def test_crossing_frequency_and_phase(uniform):
    time = time_grid(STOP, uniform=uniform)
    lead = 0.4 * np.cos(2 * np.pi * F_LO * time)
    lag = 0.3 * np.cos(2 * np.pi * F_LO * time - math.radians(90))
    assert spectra.crossing_frequency(time, lead, 100e-9, STOP) == pytest.approx(F_LO, rel=1e-6)
    assert spectra.crossing_phase(time, lead, lag, 100e-9, STOP) == pytest.approx(-90, abs=0.05)


def test_swapping_i_and_q_flips_phase():
    time = time_grid(STOP)
    first = np.cos(2 * np.pi * F_LO * time)
    second = np.cos(2 * np.pi * F_LO * time - math.radians(70))
    assert spectra.crossing_phase(time, first, second, 100e-9, STOP) == pytest.approx(-70, abs=0.05)
    assert spectra.crossing_phase(time, second, first, 100e-9, STOP) == pytest.approx(70, abs=0.05)
    if_i = np.cos(2 * np.pi * F_IF * time)
    if_q = np.cos(2 * np.pi * F_IF * time + math.radians(80))
    forward = spectra.phasor(time, if_q, F_IF, START, STOP) / spectra.phasor(time, if_i, F_IF, START, STOP)
    assert math.degrees(np.angle(forward)) == pytest.approx(80, abs=0.01)
    assert math.degrees(np.angle(1 / forward)) == pytest.approx(-80, abs=0.01)


def test_crossing_phase_needs_one_frequency():
    time = time_grid(STOP)
    first = np.cos(2 * np.pi * F_LO * time)
    second = np.cos(2 * np.pi * 1.1 * F_LO * time)
    with pytest.raises(MeasurementError, match="not locked"):
        spectra.crossing_phase(time, first, second, 100e-9, STOP)


def test_period_spread_flags_wrong_frequency():
    time = time_grid(STOP)
    coherent = 0.2 + 1e-3 * np.cos(2 * np.pi * F_IF * time) + 0.2 * np.cos(2 * np.pi * F_LO * time)
    assert spectra.period_spread(time, coherent, F_IF, START, 2) < 0.01
    drifting = 1e-3 * np.cos(2 * np.pi * 1.05 * F_IF * time)
    assert spectra.period_spread(time, drifting, F_IF, START, 2) > 0.2


def test_cycle_amplitudes_half_peak_to_peak():
    time = time_grid(20e-9)
    signal = 0.25 * np.cos(2 * np.pi * F_LO * time) + 0.5
    edges = spectra.rising_crossings(time, signal - 0.5, 0, 20e-9)
    swing = spectra.cycle_amplitudes(time, signal, edges[:-1], edges[1:])
    assert np.all(np.abs(swing - 0.25) < 0.25 * 0.01)
