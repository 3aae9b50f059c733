# Input match bench
import math
import os
import sys

from kagami import spectra
from kagami.records import MeasurementError, check_span, progress, read_scalars, read_wave, run
from kagami.rx import IF_NODES, TANKS, check_lo, check_operating_point

WAVE = ("time", "vport", "iport") + TANKS + IF_NODES
Z0 = 50.0
BAND_EDGES = (2.40e9, 2.48e9)
EDGE_TOLERANCE = 0.5e6
LO_CLEARANCE = 20e6
HANN_BINS = 2
IMAGE_BINS = 3


def tone_frequencies(scalars, path):
    tones = []
    while f"f_tone{len(tones) + 1}" in scalars:
        tones.append(scalars[f"f_tone{len(tones) + 1}"])
    if len(tones) < 4:
        raise MeasurementError(f"{path}: no f_tone{len(tones) + 1}")
    for edge in BAND_EDGES:
        if not any(abs(tone - edge) <= EDGE_TOLERANCE for tone in tones):
            raise MeasurementError(f"{path}: no tone at the band edge {edge / 1e6:.0f} MHz")
    return tones


def reflection(time, voltage, current, freq, start, stop):
    v = spectra.phasor(time, voltage, freq, start, stop)
    i = spectra.phasor(time, current, freq, start, stop)
    incident = (v + Z0 * i) / 2
    reflected = (v - Z0 * i) / 2
    if abs(incident) == 0 or abs(reflected) == 0:
        raise MeasurementError(f"no wave at {freq / 1e6:.1f} MHz")
    return 20 * math.log10(abs(reflected / incident))


def measure(folder):
    wave_path = os.path.join(folder, "s11.dat")
    scalar_path = os.path.join(folder, "s11.txt")
    scalars = read_scalars(scalar_path, ("t_start", "t_stop"))
    tones = tone_frequencies(scalars, scalar_path)
    start, stop = scalars["t_start"], scalars["t_stop"]
    if not 0 <= start < stop:
        raise MeasurementError(f"{scalar_path}: window {start:g} s to {stop:g} s")
    progress(f"s11: reading {wave_path}")
    wave = read_wave(wave_path, WAVE)
    check_span(wave, wave_path, stop)
    check_operating_point(wave, wave_path)
    f_lo, _ = check_lo(wave, start, stop, "s11")

    # Keep every tone clear of the LO and of the other tones' Hann main lobes
    bin_width = 1 / (stop - start)
    for index, tone in enumerate(tones):
        if abs(tone - f_lo) < LO_CLEARANCE:
            raise MeasurementError(
                f"tone {tone / 1e6:.1f} MHz lies within 20 MHz of the LO at {f_lo / 1e6:.2f} MHz")
        if abs(tone - f_lo) < HANN_BINS * bin_width:
            raise MeasurementError(
                f"tone {tone / 1e6:.1f} MHz lies inside the LO's Hann main lobe; lengthen the window")
        for other in tones[index + 1:]:
            if abs(tone - other) < HANN_BINS * bin_width * (1 - 1e-6):
                raise MeasurementError(
                    f"tones {tone / 1e6:.1f} and {other / 1e6:.1f} MHz share a Hann main lobe; "
                    "lengthen the window")

    # Keep the images about the LO (2 f_LO - f) out of every tone's Hann main lobe and first sidelobe
    for tone in tones:
        image = 2 * f_lo - tone
        for other in tones:
            if abs(image - other) < IMAGE_BINS * bin_width:
                raise MeasurementError(
                    f"image of tone {tone / 1e6:.1f} MHz about the LO at {f_lo / 1e6:.2f} MHz falls at "
                    f"{image / 1e6:.2f} MHz, {abs(image - other) / bin_width:.2f} Hann bins from tone "
                    f"{other / 1e6:.1f} MHz; move the tones or the trim")

    figures = {}
    time = wave["time"]
    for index, tone in enumerate(tones, 1):
        figures[f"s11_db_{index}"] = reflection(time, wave["vport"], wave["iport"], tone, start, stop)
        progress(f"s11: {tone / 1e6:.1f} MHz gives {figures[f's11_db_{index}']:.2f} dB")
    return {"s11_db": max(figures.values()), **figures, "lo_mhz": f_lo / 1e6}


if __name__ == "__main__":
    sys.exit(run("s11", measure))
