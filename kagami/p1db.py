# Input compression bench
import math
import os
import sys

import numpy as np

from kagami import spectra
from kagami.records import MeasurementError, check_span, progress, read_scalars, read_wave, run
from kagami.rx import LOCK_SPREAD, WAVE, analysed_window, check_operating_point, conversion, tanks
from kagami.startup import PHASE_BAND, TARGET_PHASE

Z0 = 50.0
POWER_TOLERANCE_DB = 0.1
COMPRESSION_DB = 1.0
# A tenth of the specification's 1 MHz IF, past which the wanted signal leaves its channel
LO_SHIFT_LIMIT = 100e3
# The reference LO must hold within a tenth of the shift limit between its two IF periods
FLATNESS_LIMIT = 10e3
# IF periods of the reference's hold shown ahead of its analysed window
SHOWN_PERIODS = 4


def available_dbm(v_avail):
    # EMF/2 across a matched 50 ohm load
    return 10 * math.log10(v_avail ** 2 / (2 * Z0) / 1e-3)


def quadrature_lock(wave, start, stop, label):
    # Call a window locked when both tanks keep one frequency, as bench rx asks, and Q lags I in every
    # cycle. A strong tone swings the phase within each IF period, so a single cycle outside -180 to
    # 0 degrees is a slipped cycle. The lock-loss study judges the sense of the lock with it.
    time = wave["time"]
    tank_i, tank_q = tanks(wave)
    f_i = spectra.crossing_frequency(time, tank_i, start, stop)
    f_q = spectra.crossing_frequency(time, tank_q, start, stop)
    _, _, phase = spectra.cycle_phases(time, tank_i, tank_q, start, stop)
    known = phase[~np.isnan(phase)]
    if len(known) < 2:
        raise MeasurementError(f"{label}: fewer than two cycles with a phase")
    mean = spectra.circular_mean(known)
    locked = (abs(f_q - f_i) <= LOCK_SPREAD * f_i and len(known) == len(phase)
              and bool(np.all((known > -180) & (known < 0))))
    progress(f"{label}: window {start * 1e9:.1f} to {stop * 1e9:.1f} ns, I tank {f_i / 1e6:.3f} MHz, "
             f"Q tank {f_q / 1e6:.3f} MHz, phase mean {mean:.1f} deg, cycles from {known.min():.1f} "
             f"to {known.max():.1f} deg, {'locked' if locked else 'not locked'}")
    return {"f_i_mhz": f_i / 1e6, "f_q_mhz": f_q / 1e6, "phase_mean_deg": mean,
            "phase_least_deg": float(known.min()), "phase_most_deg": float(known.max()), "locked": int(locked)}


def strict_lock(wave, start, stop, f_reference, label):
    # Count a window only when every LO cycle lies within the start-up's phase band of quadrature
    # and the LO over each of its two IF periods stays within LO_SHIFT_LIMIT of the reference's.
    # Judging each period, not their mean, keeps a level whose pull is still growing from counting.
    time = wave["time"]
    tank_i, tank_q = tanks(wave)
    f_i = spectra.crossing_frequency(time, tank_i, start, stop)
    f_q = spectra.crossing_frequency(time, tank_q, start, stop)
    middle = (start + stop) / 2
    halves = [spectra.crossing_frequency(time, tank_i, begin, end) for begin, end in ((start, middle), (middle, stop))]
    _, _, phase = spectra.cycle_phases(time, tank_i, tank_q, start, stop)
    known = phase[~np.isnan(phase)]
    if len(known) < 2:
        raise MeasurementError(f"{label}: fewer than two cycles with a phase")
    error = np.abs(spectra.wrap_degrees(known - TARGET_PHASE))
    shift = f_i - f_reference
    worst = max((value - f_reference for value in halves), key=abs)
    reasons = []
    if abs(f_q - f_i) > LOCK_SPREAD * f_i:
        reasons.append(f"Q tank at {f_q / 1e6:.3f} MHz")
    if len(known) < len(phase):
        reasons.append(f"{len(phase) - len(known)} cycles without one Q crossing")
    outside = int(np.count_nonzero(error > PHASE_BAND))
    if outside:
        reasons.append(f"{outside} of {len(phase)} cycles beyond {PHASE_BAND:g} deg of quadrature")
    if abs(worst) > LO_SHIFT_LIMIT:
        reasons.append(f"LO shifted by {worst / 1e3:+.1f} kHz")
    locked = not reasons
    progress(f"{label}: window {start * 1e9:.1f} to {stop * 1e9:.1f} ns, LO {f_i / 1e6:.4f} MHz, shift "
             f"{shift / 1e3:+.1f} kHz (" + ", ".join(f"{(value - f_reference) / 1e3:+.1f}" for value in halves)
             + f" kHz over each IF period), cycles from {known.min():.1f} to {known.max():.1f} deg, "
             + ("locked" if locked else "not locked: " + ", ".join(reasons)))
    return {"f_lo": f_i, "shift": shift, "worst_shift": worst, "phase_least_deg": float(known.min()),
            "phase_most_deg": float(known.max()), "worst_phase_error_deg": float(error.max()), "locked": int(locked)}


def period_frequencies(wave, f_if, stop, periods):
    # LO over each IF period, the last one ending at stop
    time = wave["time"]
    tank_i = tanks(wave)[0]
    ends = stop - np.arange(periods)[::-1] / f_if
    return np.array([spectra.crossing_frequency(time, tank_i, end - 1 / f_if, end) for end in ends])


def settled_reference(wave, f_if, stop, step, label):
    # Show the reference LO period by period up to its window, and refuse one that still moves
    shown = max(2, min(SHOWN_PERIODS, int((stop - step) * f_if + 1e-6)))
    readings = period_frequencies(wave, f_if, stop, shown)
    progress(f"{label}: LO over the last {shown} IF periods of its hold, up to {stop * 1e9:.1f} ns: "
             + ", ".join(f"{value / 1e6:.4f}" for value in readings) + " MHz")
    drift = readings[-1] - readings[-2]
    progress(f"{label}: LO moves {drift / 1e3:+.1f} kHz between the two IF periods of its window")
    if abs(drift) > FLATNESS_LIMIT:
        raise MeasurementError(
            f"{label}: reference LO moves {drift / 1e3:+.1f} kHz between its two IF periods, more than "
            f"{FLATNESS_LIMIT / 1e3:g} kHz, so it is not settled")
    return drift


def compression_bound(levels):
    # Walk up from the reference; the first level that lost the lock or fell by 1 dB ends the bound
    levels = sorted(levels, key=lambda level: level["p_dbm"])
    reference = levels[0]
    if not reference["locked"]:
        raise MeasurementError(f"the reference level {reference['p_dbm']:g} dBm is not locked")
    bound = reference["p_dbm"]
    ended = None
    for level in levels[1:]:
        if not level["locked"]:
            ended = f"lock lost at {level['p_dbm']:g} dBm"
            break
        fall = reference["gain"] - level["gain"]
        if fall >= COMPRESSION_DB:
            ended = f"gain {fall:.2f} dB under the reference at {level['p_dbm']:g} dBm"
            break
        bound = level["p_dbm"]
    lost = [level["p_dbm"] for level in levels if not level["locked"]]
    return {
        "bound": bound, "ended": ended or f"every level up to {levels[-1]['p_dbm']:g} dBm within 1 dB and locked",
        "lost": min(lost) if lost else None, "small_signal": reference["gain"],
    }


def measure(folder):
    scalar_path = os.path.join(folder, "p1db.txt")
    scalars = read_scalars(scalar_path, ("levels", "f_rf", "t_stop"))
    count = scalars["levels"]
    if count != round(count) or count < 2:
        raise MeasurementError(f"{scalar_path}: levels must be a count of two or more")
    keys = ("p_dbm", "v_avail", "t_step", "t_settled", "t_end")
    for index in range(int(count)):
        for key in keys:
            if f"{key}_{index}" not in scalars:
                raise MeasurementError(f"{scalar_path}: no {key}_{index}")
    powers = [scalars[f"p_dbm_{index}"] for index in range(int(count))]
    if len(set(powers)) != len(powers):
        raise MeasurementError(f"{scalar_path}: two levels at one power")

    wave_path = os.path.join(folder, "p1db.dat")
    progress(f"p1db: reading {wave_path}")
    wave = read_wave(wave_path, WAVE)
    check_span(wave, wave_path, scalars["t_stop"])
    check_operating_point(wave, wave_path)

    # Find each level's window, the last two IF periods of its hold
    windows = []
    for index in range(int(count)):
        p_dbm, v_avail, step, settled, end = (scalars[f"{key}_{index}"] for key in keys)
        label = f"p1db level {index} at {p_dbm:g} dBm"
        if v_avail <= 0 or abs(available_dbm(v_avail) - p_dbm) > POWER_TOLERANCE_DB:
            raise MeasurementError(
                f"{scalar_path}: v_avail_{index} = {v_avail:g} V is not the available voltage of {p_dbm:g} dBm")
        if not step <= settled < end <= scalars["t_stop"]:
            raise MeasurementError(f"{scalar_path}: level {index} times {step:g}, {settled:g}, {end:g} s out of order")

        # Cut the record at the level's end, so that its last two IF periods are the level's own
        kept = wave["time"] <= end * (1 + 1e-9)
        part = {name: values[kept] for name, values in wave.items()}
        start, stop, f_if = analysed_window(part, scalars["f_rf"], label)
        if start < settled:
            raise MeasurementError(
                f"{label}: two IF periods at {f_if / 1e6:.3f} MHz reach back to {start * 1e9:.2f} ns, "
                f"before the level settles at {settled * 1e9:.2f} ns")
        windows.append({"index": index, "p_dbm": p_dbm, "v_avail": v_avail, "step": step, "settled": settled, "part": part,
                        "start": start, "stop": stop, "f_if": f_if, "label": label})

    # Settle the reference first, because its LO is what every later level is held to
    windows.sort(key=lambda window: window["p_dbm"])
    reference = windows[0]
    if any(window["settled"] < reference["settled"] for window in windows[1:]):
        raise MeasurementError(f"{scalar_path}: the reference level {reference['p_dbm']:g} dBm is not the first held")
    time = reference["part"]["time"]
    f_reference = spectra.crossing_frequency(time, tanks(reference["part"])[0], reference["start"], reference["stop"])
    drift = settled_reference(reference["part"], reference["f_if"], reference["stop"], reference["step"],
                              reference["label"])

    # Judge every level against the reference LO and take the gain of those counted
    levels = []
    figures = {}
    for window in windows:
        judged = strict_lock(window["part"], window["start"], window["stop"], f_reference, window["label"])
        level = {"p_dbm": window["p_dbm"], "locked": judged["locked"]}
        if judged["locked"]:
            level["gain"] = conversion(window["part"], scalars["f_rf"], window["v_avail"], window["label"])["gain"]
        progress(f"{window['label']}: IF {window['f_if'] / 1e6:.4f} MHz, "
                 f"{(window['f_if'] - reference['f_if']) / 1e3:+.1f} kHz from the reference IF, "
                 + (f"gain {level['gain']:.3f} dB" if judged["locked"] else "no gain taken"))
        levels.append(level)
        index = window["index"]
        figures.update({f"lo_shift_khz_{index}": judged["worst_shift"] / 1e3, f"if_mhz_{index}": window["f_if"] / 1e6,
                        f"phase_error_deg_{index}": judged["worst_phase_error_deg"],
                        f"counted_{index}": judged["locked"]})
        if judged["locked"]:
            figures[f"gain_db_{index}"] = level["gain"]

    found = compression_bound(levels)
    progress(f"p1db: small-signal gain {found['small_signal']:.2f} dB, {found['ended']}")

    # Every counted level keeps its LO, and so its IF, within 100 kHz of the reference's, so the gains
    # compared sit at one IF. The lock is lost before the gain falls by 1 dB, so the bound is a lower bound.
    progress(f"p1db: ip1db_dbm {found['bound']:g} dBm is a lower bound of the input P1dB, the highest "
             f"level with the gain within 1 dB of the reference, every LO cycle within {PHASE_BAND:g} deg of "
             f"quadrature and the LO within {LO_SHIFT_LIMIT / 1e3:g} kHz of the reference's")
    figures.update({"ip1db_dbm": found["bound"], "small_signal_gain_db": found["small_signal"],
                    "reference_lo_mhz": f_reference / 1e6, "reference_drift_khz": drift / 1e3})
    if found["lost"] is None:
        top = max(level["p_dbm"] for level in levels)
        progress(f"p1db: lock loss not reached, the lock held at every level up to {top:g} dBm, "
                 "so lock_lost_dbm is not printed")
    else:
        progress(f"p1db: strict lock first lost at {found['lost']:g} dBm")
        figures["lock_lost_dbm"] = found["lost"]
    return figures


if __name__ == "__main__":
    sys.exit(run("p1db", measure))
