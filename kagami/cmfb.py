# Common-mode loop stability bench
import math
import os
import sys

import numpy as np

from kagami.records import MeasurementError, progress, read_wave, run

WAVE = ("frequency", "ti_re", "ti_im", "tq_re", "tq_im")


def margin(frequency, gain, label):
    # Phase is unwrapped from the lowest frequency; every unity crossing is judged and the worst kept
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError(f"{label}: frequency is not a rising positive sweep")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasurementError(f"{label}: loop gain is zero at some frequency")
    # A loop gain that is not positive at the lowest frequency is positive feedback, which has no margin
    if gain[0].real <= 0:
        raise MeasurementError(
            f"{label}: loop gain at {frequency[0]:g} Hz is {gain[0].real:+.4g}{gain[0].imag:+.4g}j, "
            "not positive, so the loop feeds back with the wrong sign")
    level = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    above = level > 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) == 0:
        raise MeasurementError(f"{label}: |T| never crosses 1 "
                               f"({level.min():.1f} to {level.max():.1f} dB)")
    candidates = []
    for index in crossings:
        fraction = level[index] / (level[index] - level[index + 1])
        log_f = math.log10(frequency[index]) + fraction * math.log10(frequency[index + 1] / frequency[index])
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        candidates.append((180 + angle, 10 ** log_f))
    if len(candidates) > 1:
        progress(f"{label}: {len(candidates)} unity crossings, the least margin is kept")
    return min(candidates) + (level[0],)


def measure(folder):
    path = os.path.join(folder, "cmfb.dat")
    progress(f"cmfb: reading {path}")
    wave = read_wave(path, WAVE, scale="frequency")
    frequency = wave["frequency"]
    figures = {}
    for cell in ("i", "q"):
        gain = wave[f"t{cell}_re"] + 1j * wave[f"t{cell}_im"]
        pm, ugf, dc_gain = margin(frequency, gain, f"cmfb loop {cell.upper()}")
        progress(f"cmfb: loop {cell.upper()} has {dc_gain:.1f} dB at {frequency[0]:g} Hz and crosses unity at "
                 f"{ugf / 1e6:.3f} MHz with {pm:.1f} deg margin")
        figures[f"pm_{cell}_deg"] = pm
        figures[f"ugf_{cell}_mhz"] = ugf / 1e6
        figures[f"gain_{cell}_db"] = dc_gain
    return {
        "pm_deg": min(figures["pm_i_deg"], figures["pm_q_deg"]),
        "pm_i_deg": figures["pm_i_deg"],
        "pm_q_deg": figures["pm_q_deg"],
        "ugf_i_mhz": figures["ugf_i_mhz"],
        "ugf_q_mhz": figures["ugf_q_mhz"],
        "loop_gain_db": min(figures["gain_i_db"], figures["gain_q_db"]),
        "loop_gain_i_db": figures["gain_i_db"],
        "loop_gain_q_db": figures["gain_q_db"],
    }


if __name__ == "__main__":
    sys.exit(run("cmfb", measure))
