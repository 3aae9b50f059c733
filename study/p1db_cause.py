# LO shift under a strong tone
import math
import os
import sys

from kagami import spectra
from kagami.records import MeasurementError, check_span, progress, read_scalars, read_wave, run
from kagami.rx import check_operating_point, tanks

WAVE = ("time", "tip", "tin", "tqp", "tqn", "ifip", "ifin", "ifqp", "ifqn", "taili", "tailq", "src", "idd",
        "gi", "gq", "gia", "gib", "gqa", "gqb")
SCALARS = ("f_rf", "offset", "level", "rfon", "t_on", "t_stop")
BEFORE = 50e-9
READ = 100e-9
# Two periods of the beat, which the IF phasors need, may reach back to 250 ns at a 10 MHz offset
LONGEST = 150e-9
EARLIER = 50e-9
ESTIMATES = 4


def read_window(wave, f_rf, stop, tone):
    # Whole beat periods within READ before stop, two at least, with the LO read over the same window
    time = wave["time"]
    tank_i = tanks(wave)[0]
    start = stop - READ
    f_lo = spectra.crossing_frequency(time, tank_i, start, stop)
    if not tone:
        return start, stop, f_lo, None
    for _ in range(ESTIMATES):
        beat = abs(f_rf - f_lo)
        periods = max(2, math.floor(READ * beat + 1e-3))
        start = stop - periods / beat
        if stop - start > LONGEST:
            raise MeasurementError(f"two periods of a {beat / 1e6:.3f} MHz beat are longer than {LONGEST * 1e9:.0f} ns")
        f_lo = spectra.crossing_frequency(time, tank_i, start, stop)
    return start, stop, f_lo, abs(f_rf - f_lo)


def state(wave, start, stop, beat=None):
    # DC and swing of the tanks, tails and gates over one window, and the beat's share where a tone runs
    time = wave["time"]
    tank_i, tank_q = tanks(wave)
    mean = lambda values: spectra.mean(time, values, start, stop)
    swing = lambda values: spectra.amplitude(time, values, start, stop)
    found = {
        "tank_cm_i_v": mean((wave["tip"] + wave["tin"]) / 2), "tank_cm_q_v": mean((wave["tqp"] + wave["tqn"]) / 2),
        "tank_amp_i_v": swing(tank_i), "tank_amp_q_v": swing(tank_q),
        "tail_i_v": mean(wave["taili"]), "tail_q_v": mean(wave["tailq"]),
        "tail_amp_i_v": swing(wave["taili"]), "tail_amp_q_v": swing(wave["tailq"]),
        "src_v": mean(wave["src"]), "gate_i_v": mean(wave["gi"]), "gate_q_v": mean(wave["gq"]),
        "if_cm_i_v": mean((wave["ifip"] + wave["ifin"]) / 2), "if_cm_q_v": mean((wave["ifqp"] + wave["ifqn"]) / 2),
        "pair_gate_dc_i_v": mean(wave["gia"] - wave["gib"]), "idd_a": mean(wave["idd"]),
    }
    if beat is not None:
        for name, values in (("if_out_i_v", wave["ifip"] - wave["ifin"]), ("if_out_q_v", wave["ifqp"] - wave["ifqn"]),
                             ("tank_if_i_v", tank_i), ("pair_gate_if_i_v", wave["gia"] - wave["gib"]),
                             ("pair_gate_if_q_v", wave["gqa"] - wave["gqb"])):
            found[name] = abs(spectra.phasor(time, values, beat, start, stop))
    return found


def measure(folder):
    scalars = read_scalars(os.path.join(folder, "cause.txt"), SCALARS)
    wave_path = os.path.join(folder, "cause.dat")
    progress(f"p1db_cause: reading {wave_path}")
    wave = read_wave(wave_path, WAVE)
    check_span(wave, wave_path, scalars["t_stop"])
    check_operating_point(wave, wave_path)
    tone = bool(scalars["rfon"])
    label = f"tone {scalars['offset'] / 1e6:+.0f} MHz from the LO reading" if tone else "tone off"

    # Read the LO just before the step and at the record's end
    time = wave["time"]
    tank_i = tanks(wave)[0]
    t_on, t_stop = scalars["t_on"], scalars["t_stop"]
    lo_before = spectra.crossing_frequency(time, tank_i, t_on - BEFORE, t_on)
    start, stop, lo_end, beat = read_window(wave, scalars["f_rf"], t_stop, tone)
    _, _, lo_earlier, _ = read_window(wave, scalars["f_rf"], t_stop - EARLIER, tone)
    before = state(wave, t_on - BEFORE, t_on)
    after = state(wave, start, stop, beat)
    progress(f"p1db_cause: {label}, level {scalars['level']:g} dBm, LO {lo_before / 1e6:.3f} MHz before the "
             f"step, {lo_end / 1e6:.3f} MHz over {start * 1e9:.1f} to {stop * 1e9:.1f} ns, "
             f"{lo_earlier / 1e6:.3f} MHz over a window 50 ns earlier"
             + (f", beat {beat / 1e6:.3f} MHz" if tone else ""))
    for name, value in after.items():
        progress(f"p1db_cause:   {name:18s} {before.get(name, float('nan')):12.6g} before, {value:12.6g} at the end")

    figures = {"lo_before_mhz": lo_before / 1e6, "lo_end_mhz": lo_end / 1e6, "lo_earlier_mhz": lo_earlier / 1e6,
               "shift_raw_mhz": (lo_end - lo_before) / 1e6, "window_start_ns": start * 1e9}
    if tone:
        figures["beat_mhz"] = beat / 1e6
    figures.update({f"{name}_before": value for name, value in before.items()})
    figures.update(after)
    return figures


def runs(folder):
    # Every run folder under a sweep, by its cause.txt
    found = []
    for root, _, files in os.walk(folder):
        if "cause.txt" in files and "cause.dat" in files:
            found.append(root)
    if not found:
        raise MeasurementError(f"{folder}: no run of the cause study")
    return sorted(found)


def summary(folder):
    # Correct each tone run by the tone-off run over the same window, since both are one circuit until the step
    records = []
    for path in runs(folder):
        scalars = read_scalars(os.path.join(path, "cause.txt"), SCALARS)
        wave = read_wave(os.path.join(path, "cause.dat"), WAVE)
        check_span(wave, path, scalars["t_stop"])
        records.append((path, scalars, wave))
    quiet = [record for record in records if not record[1]["rfon"]]
    if len(quiet) != 1:
        raise MeasurementError(f"{folder}: {len(quiet)} tone-off runs, the summary needs exactly one")
    _, quiet_scalars, quiet_wave = quiet[0]
    quiet_tank = tanks(quiet_wave)[0]
    print(f"{'offset':>8} {'level':>6} {'beat':>8} {'LO before':>10} {'LO end':>10} {'raw':>8} "
          f"{'drift':>7} {'shift':>8} {'x beat':>8} {'tail I':>8} {'tank I':>8} {'IF out':>8} {'gate IF':>8}")
    for path, scalars, wave in records:
        if not scalars["rfon"]:
            continue
        start, stop, lo_end, beat = read_window(wave, scalars["f_rf"], scalars["t_stop"], True)
        time = wave["time"]
        lo_before = spectra.crossing_frequency(time, tanks(wave)[0], scalars["t_on"] - BEFORE, scalars["t_on"])
        quiet_before = spectra.crossing_frequency(quiet_wave["time"], quiet_tank, scalars["t_on"] - BEFORE,
                                                  scalars["t_on"])
        if abs(lo_before - quiet_before) > 1e3:
            raise MeasurementError(f"{path}: LO before the step {lo_before / 1e6:.4f} MHz differs from the "
                                   f"tone-off run's {quiet_before / 1e6:.4f} MHz")
        quiet_end = spectra.crossing_frequency(quiet_wave["time"], quiet_tank, start, stop)
        before = state(wave, scalars["t_on"] - BEFORE, scalars["t_on"])
        after = state(wave, start, stop, beat)
        quiet_after = state(quiet_wave, start, stop)
        raw = (lo_end - lo_before) / 1e6
        drift = (quiet_end - quiet_before) / 1e6
        shift = (lo_end - quiet_end) / 1e6
        print(f"{scalars['offset'] / 1e6:+7.0f}M {scalars['level']:6.0f} {beat / 1e6:8.3f} {lo_before / 1e6:10.3f} "
              f"{lo_end / 1e6:10.3f} {raw:+8.3f} {drift:+7.3f} {shift:+8.3f} {shift * beat / 1e6:+8.1f} "
              f"{(after['tail_i_v'] - quiet_after['tail_i_v']) * 1e3:+7.2f}m "
              f"{(after['tank_amp_i_v'] - quiet_after['tank_amp_i_v']) * 1e3:+7.2f}m "
              f"{after['if_out_i_v'] * 1e3:7.1f}m {after['pair_gate_if_i_v'] * 1e3:7.2f}m")
        for name in after:
            if name in quiet_after:
                print(f"         {name:18s} tone-off run {quiet_after[name]:12.6g}, tone {after[name]:12.6g}, "
                      f"difference {after[name] - quiet_after[name]:+.4g} (before the step {before[name]:.6g})")
            else:
                print(f"         {name:18s} tone {after[name]:12.6g}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "summary":
        try:
            sys.exit(summary(sys.argv[2]))
        except MeasurementError as error:
            print(f"p1db_cause: {error}", file=sys.stderr)
            sys.exit(1)
    sys.exit(run("p1db_cause", measure))
