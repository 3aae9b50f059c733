# Datasheet plots from a sign-off run
import argparse
import glob
import os
import re
import subprocess
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kagami import lo, s11, spectra, startup
from kagami.records import MeasurementError, progress, read_scalars, read_wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "kagami_quad.limits.toml")
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
TANKS = ("time", "tip", "tin", "tqp", "tqn")
SIZE = (6, 4)
DPI = 80
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
MODEL_TITLE = re.compile(r"^# bench IF (\S+) Hz, transistors I (\S+) dB, Q (\S+) dB$")
MODEL_HEADER = ("frequency", "gain_i_db", "gain_q_db")
SWEEP_FOLDER = re.compile(r"^tt_lbond_([0-9.eE+-]+)_toneset_([0-9.]+)$")
SAMPLE_FOLDER = re.compile(r"^ss_cold_sample_(\d+)$")
ENVELOPE_BIN = 0.5e-9
COMMIT_FILE = "commit.txt"
LOCK_AGREEMENT_NS = 0.01
PHASE_AGREEMENT_DEG = 0.001


def figures(path, required=()):
    # Read the 'name = number' lines that a post script printed, among its progress lines
    if not os.path.isfile(path):
        raise MeasurementError(f"missing file {path}")
    values = {}
    with open(path) as stream:
        for line in stream:
            match = FIGURE_LINE.match(line.strip())
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise MeasurementError(f"{path}: {line.strip()!r} is not a number") from None
    for name in required:
        if name not in values:
            raise MeasurementError(f"{path}: no {name}")
    return values


def limit(row, bound="max"):
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for entry in rows:
        if entry.get("name") == row and bound in entry:
            return float(entry[bound])
    raise MeasurementError(f"{LIMITS}: no row {row} with a {bound}")


def git(folder, *arguments):
    done = subprocess.run(["git", "-C", folder, *arguments], capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else None


def describe(folder):
    # Name a run by its folder and by the commit that its make target recorded, or else the
    # commit that its checkout holds now
    if not os.path.isdir(folder):
        raise MeasurementError(f"missing run folder {folder}")
    top = git(folder, "rev-parse", "--show-toplevel")
    name = os.path.relpath(os.path.abspath(folder), top) if top else os.path.abspath(folder)
    recorded = os.path.join(folder, COMMIT_FILE)
    if os.path.isfile(recorded):
        with open(recorded) as handle:
            commit = handle.read().strip()
        if not commit:
            raise MeasurementError(f"{recorded} is empty")
        return f"run {name} made at commit {commit}"
    commit = git(folder, "rev-parse", "--short", "HEAD")
    if commit is None:
        return f"run {name}, commit unknown"
    dirty = git(folder, "status", "--porcelain", "--untracked-files=no")
    state = " with uncommitted changes" if dirty else ""
    return f"run {name}, checkout at commit {commit}{state}"


def finish(out, source, xlabel=None, ylabel=None, legend=True):
    # Label, name the run, lay out and write the current figure
    if xlabel:
        plt.xlabel(xlabel)
    if ylabel:
        plt.ylabel(ylabel)
    if legend:
        plt.legend(fontsize="small")
    save(plt.gcf(), out, source)


def save(figure, out, source, top=1.0):
    # Stamp the generator and the run under the plot, and write it
    figure.text(0.995, 0.005, f"drawn by kagami/plots.py from {source}", ha="right", va="bottom",
                fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, top))
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


# conversion gain against IF

def read_model_gain(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"missing file {path}")
    with open(path) as handle:
        title = handle.readline().strip()
        header = tuple(handle.readline().split())
        rows = [line.split() for line in handle if line.strip()]
    match = MODEL_TITLE.match(title)
    if not match:
        raise MeasurementError(f"{path}:1: not a '# bench IF ... Hz, transistors I ... dB, Q ... dB' line")
    if header != MODEL_HEADER:
        raise MeasurementError(f"{path}:2: header is not '{' '.join(MODEL_HEADER)}'")
    try:
        bench_if, gain_i, gain_q = (float(text) for text in match.groups())
        data = np.array([[float(field) for field in row] for row in rows])
    except ValueError:
        raise MeasurementError(f"{path}: unreadable number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(MODEL_HEADER):
        raise MeasurementError(f"{path}: fewer than two rows of three numbers")
    if not np.all(np.isfinite(data)) or not all(np.isfinite((bench_if, gain_i, gain_q))):
        raise MeasurementError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise MeasurementError(f"{path}: frequencies do not rise from above zero")
    return {"bench_if": bench_if, "transistors": {"I": gain_i, "Q": gain_q},
            "frequency": data[:, 0], "I": data[:, 1], "Q": data[:, 2]}


def if5_point(folder, corner):
    # The 5 MHz bench at one corner; the bench prints the lesser cell's gain
    matches = sorted(glob.glob(os.path.join(folder, "spec", "rx", f"{corner}_fif_*")))
    if len(matches) != 1:
        raise MeasurementError(f"{folder}: expected one spec/rx/{corner}_fif_* folder, found {len(matches)}")
    values = figures(os.path.join(matches[0], "post.log"), ("if_mhz", "conv_gain_db"))
    return values["if_mhz"] * 1e6, values["conv_gain_db"]


def gain_if(run, out, if5=None):
    curves = {corner: read_model_gain(os.path.join(run, "spec", "model", corner, "model_gain.dat"))
              for corner in CORNERS}
    points = {corner: if5_point(if5, corner) for corner in CORNERS} if if5 else None
    plt.figure(figsize=SIZE)
    for corner, curve in curves.items():
        colour = COLOURS[corner]
        plt.semilogx(curve["frequency"], curve["I"], color=colour, label=corner)
        plt.semilogx(curve["frequency"], curve["Q"], color=colour, linestyle="--")
        for cell, marker in (("I", "o"), ("Q", "^")):
            plt.semilogx([curve["bench_if"]], [curve["transistors"][cell]], marker, color=colour,
                         markerfacecolor="none")
        if points:
            plt.semilogx([points[corner][0]], [points[corner][1]], "s", color=colour)

    # legend entries for the line and marker styles
    plt.plot([], [], "k-", label="model, cell I")
    plt.plot([], [], "k--", label="model, cell Q")
    plt.plot([], [], "ko", markerfacecolor="none", label="transistors at the bench IF, I")
    plt.plot([], [], "k^", markerfacecolor="none", label="transistors at the bench IF, Q")
    if points:
        plt.plot([], [], "ks", label="transistors at 5 MHz, lesser cell")
    else:
        plt.plot([], [], " ", label="5 MHz transistor points not drawn\n(no make if5 run given)")
    plt.xlim(1e5, 1e9)
    plt.grid(True, which="both", linewidth=0.3)
    source = describe(run) + (f", 5 MHz points from {describe(if5)}" if if5 else "")
    finish(out, source, "IF (Hz)", "conversion gain (dB)")


# LO against vtune

def lo_states(folder):
    # Pair each measured state's applied vtune with the frequency that bench lo printed for it
    scalar_path = os.path.join(folder, "lo.txt")
    scalars = read_scalars(scalar_path, ("states", "held_code", "vtune_held_1", "vtune_held_2"))
    values = figures(os.path.join(folder, "post.log"), ("f_low_mhz", "f_high_mhz"))
    points = {}
    for code, vtune in lo.schedule(scalars, scalar_path):
        end = lo.tuning_end(vtune)
        if end is None:
            raise MeasurementError(f"{scalar_path}: code {code} at vtune {vtune:.3f} V is no tuning end")
        name = f"f_{end}_mhz_{code}"
        if name not in values:
            raise MeasurementError(f"{folder}/post.log: no {name}")
        points.setdefault(code, []).append((vtune, values[name]))
    held = []
    for index in (1, 2):
        vtune = scalars[f"vtune_held_{index}"]
        end = lo.tuning_end(vtune)
        if end is None:
            raise MeasurementError(f"{scalar_path}: held run {index} at vtune {vtune:.3f} V is no tuning end")
        held.append((vtune, values[f"f_{end}_mhz"]))
    return {code: sorted(pairs) for code, pairs in sorted(points.items())}, int(scalars["held_code"]), held


def lo_vtune(run, out):
    states = {corner: lo_states(os.path.join(run, "spec", "lo", corner)) for corner in CORNERS}
    figure, axes = plt.subplots(1, len(CORNERS), figsize=SIZE, sharey=True)
    colours = plt.get_cmap("viridis")
    for axis, corner in zip(axes, CORNERS):
        points, held_code, held = states[corner]
        for code, pairs in points.items():
            vtune, frequency = zip(*pairs)
            axis.plot(vtune, frequency, "o-", color=colours(code / 7), markersize=3, linewidth=1,
                      label=f"code {code}" if corner == CORNERS[0] else None)
        vtune, frequency = zip(*held)
        axis.plot(vtune, frequency, "kx", markersize=6,
                  label="held code, settled run" if corner == CORNERS[0] else None)
        axis.axhspan(lo.BAND_LOW, lo.BAND_HIGH, color="k", alpha=0.1)
        axis.set_title(f"{corner}, held code {held_code}", fontsize="small")
        axis.set_xlabel("vtune (V)")
        axis.set_xticks([lo.TUNE_LOW, lo.TUNE_HIGH])
        axis.set_xlim(0, 1.2)
    axes[0].set_ylabel("LO (MHz)")
    figure.legend(loc="upper center", ncol=5, fontsize="x-small")
    save(figure, out, describe(run), top=0.86)


# input match across the sweep

def s11_sweep(folder):
    runs = sorted(glob.glob(os.path.join(folder, "spec", "s11", "tt_*")))
    if not runs:
        raise MeasurementError(f"{folder}: no spec/s11/tt_* folders, run make s11-sweep")
    wires = {}
    for path in runs:
        match = SWEEP_FOLDER.match(os.path.basename(path))
        if not match:
            raise MeasurementError(f"{path}: not a tt_lbond_*_toneset_* folder")
        scalar_path = os.path.join(path, "s11.txt")
        tones = s11.tone_frequencies(read_scalars(scalar_path), scalar_path)
        names = [f"s11_db_{index}" for index in range(1, len(tones) + 1)]
        values = figures(os.path.join(path, "post.log"), names + ["lo_mhz"])
        entry = wires.setdefault(float(match.group(1)), {"tones": [], "s11": [], "lo": []})
        entry["tones"] += tones
        entry["s11"] += [values[name] for name in names]
        entry["lo"].append(values["lo_mhz"])
        progress(f"plots: {os.path.basename(path)} tones "
                 f"{', '.join(f'{tone / 1e6:.0f}' for tone in tones)} MHz, LO {values['lo_mhz']:.2f} MHz")
    return wires


def s11_plot(run, out, sweep):
    if not sweep:
        raise MeasurementError("no s11 sweep folder given, run make s11-sweep")
    wires = s11_sweep(sweep)
    plt.figure(figsize=SIZE)
    for wire, entry in sorted(wires.items()):
        tones = np.array(entry["tones"]) / 1e6
        values = np.array(entry["s11"])
        lo_low, lo_high = min(entry["lo"]), max(entry["lo"])
        # average the repeated band-edge tones, and break the line where no tone may lie near the LO
        unique = np.unique(tones)
        mean = np.array([values[tones == tone].mean() for tone in unique])
        gap = np.searchsorted(unique, (lo_low + lo_high) / 2)
        line, = plt.plot(np.insert(unique, gap, np.nan), np.insert(mean, gap, np.nan), "-", linewidth=1,
                         label=f"bond wire {wire * 1e9:.1f} nH")
        plt.plot(tones, values, "o", color=line.get_color(), markersize=3)
    plt.axvspan(lo_low - s11.LO_CLEARANCE / 1e6, lo_high + s11.LO_CLEARANCE / 1e6, color="tab:orange",
                alpha=0.15, label="no tone within 20 MHz of the LO")
    plt.hlines(limit("s11"), s11.BAND_EDGES[0] / 1e6, s11.BAND_EDGES[1] / 1e6, color="k", linestyle=":",
               label="limit in band")
    plt.xlim(2300, 2600)
    plt.grid(True, linewidth=0.3)
    finish(out, describe(sweep), "frequency (MHz)", "S11 (dB)")


# start from en

def envelope(time, values, width):
    # Half the peak-to-peak swing in bins of a fixed width
    edges = np.arange(0.0, time[-1] + width, width)
    index = np.searchsorted(time, edges)
    centres, swings = [], []
    for first, last, left in zip(index[:-1], index[1:], edges[:-1]):
        if last > first:
            span = values[first:last]
            centres.append(left + width / 2)
            swings.append(0.5 * (span.max() - span.min()))
    return np.array(centres), np.array(swings)


def cycle_means(time, values, starts, stops):
    # Mean over each LO cycle, which leaves the IF content of a node that carries LO ripple
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    return (np.interp(stops, time, integral) - np.interp(starts, time, integral)) / (stops - starts)


def startup_run(folder, name, begin_key):
    # Measure one startup record as kagami.startup does, and check it against the printed figure
    scalars = read_scalars(os.path.join(folder, "startup.txt"), ("t_enable_a", "t_release_b"))
    wave = read_wave(os.path.join(folder, f"startup_{name}.dat"), startup.WAVE)
    begin = scalars[begin_key]
    result = startup.lock(wave, begin, f"{os.path.basename(folder)} run {name}")
    printed = figures(os.path.join(folder, "post.log"), (f"lock_{name}_ns",))[f"lock_{name}_ns"]
    if abs(result["lock"] * 1e9 - printed) > LOCK_AGREEMENT_NS:
        raise MeasurementError(f"{folder}: run {name} locks after {result['lock'] * 1e9:.3f} ns here, "
                               f"the bench printed {printed:.3f} ns")
    return wave, begin, result


def startup_en(run, out):
    folder = os.path.join(run, "spec", "startup", "tt")
    wave, begin, result = startup_run(folder, "a", "t_enable_a")
    time = wave["time"]
    tank_i, tank_q = wave["tip"] - wave["tin"], wave["tqp"] - wave["tqn"]
    locked = (begin + result["lock"]) * 1e9
    figure, axes = plt.subplots(3, 1, figsize=SIZE, sharex=True)

    for tank, cell in ((tank_i, "I"), (tank_q, "Q")):
        centres, swings = envelope(time, tank, ENVELOPE_BIN)
        axes[0].plot(centres * 1e9, swings * 1e3, linewidth=1, label=f"tank {cell}")
    final = result["amplitude"] * 1e3
    axes[0].axhspan(final * (1 - startup.AMPLITUDE_BAND), final * (1 + startup.AMPLITUDE_BAND),
                    color="tab:green", alpha=0.2)
    axes[0].set_ylabel("tank (mV)", fontsize="small")

    # Draw the IF as its mean over each LO cycle, because the raw nodes carry a large LO ripple
    starts, stops, phase = spectra.cycle_phases(time, tank_i, tank_q, begin, time[-1])
    for positive, negative, cell in (("ifip", "ifin", "I"), ("ifqp", "ifqn", "Q")):
        difference = wave[positive] - wave[negative]
        ripple = spectra.amplitude(time, difference, time[-1] - startup.FINAL, time[-1])
        axes[1].plot(starts * 1e9, cycle_means(time, difference, starts, stops) * 1e3, linewidth=1,
                     label=f"IF {cell}, LO cycle mean ({ripple * 1e3:.0f} mV LO ripple removed)")
    axes[1].set_ylabel("IF (mV)", fontsize="small")

    axes[2].plot(starts * 1e9, phase, ".", markersize=1.5, color="k")
    axes[2].axhspan(startup.TARGET_PHASE - startup.PHASE_BAND, startup.TARGET_PHASE + startup.PHASE_BAND,
                    color="tab:green", alpha=0.2)
    axes[2].set_ylim(-180, 0)
    axes[2].set_ylabel("Q against I (deg)", fontsize="small")

    for axis in axes:
        axis.axvline(begin * 1e9, color="0.5", linewidth=0.8, linestyle=":")
        axis.axvline(locked, color="tab:red", linewidth=0.8)
        axis.tick_params(labelsize="small")
    axes[0].legend(fontsize="x-small", loc="lower right")
    axes[1].legend(fontsize="x-small", loc="upper right")
    axes[0].set_title(f"en rises at {begin * 1e9:.0f} ns, locked at {locked:.1f} ns "
                      f"({result['lock'] * 1e9:.1f} ns after en)", fontsize="small")
    axes[2].set_xlabel("time (ns)")
    finish(out, describe(run), legend=False)


# spread under mismatch

def mismatch_samples(run):
    folders = glob.glob(os.path.join(run, "spec", "startup", "ss_cold_sample_*"))
    numbers = sorted(int(SAMPLE_FOLDER.match(os.path.basename(path)).group(1)) for path in folders
                     if SAMPLE_FOLDER.match(os.path.basename(path)))
    if not numbers:
        raise MeasurementError(f"{run}: no spec/startup/ss_cold_sample_* folders")
    if numbers != list(range(1, len(numbers) + 1)):
        raise MeasurementError(f"{run}: samples {numbers} are not numbered 1 to {len(numbers)}")
    return [os.path.join(run, "spec", "startup", f"ss_cold_sample_{number}") for number in numbers]


def mismatch(run, out):
    folders = mismatch_samples(run)
    spread = {"a": [], "b": []}
    for folder in folders:
        for name, key in (("a", "t_enable_a"), ("b", "t_release_b")):
            _, _, result = startup_run(folder, name, key)
            spread[name].append((result["lock"] * 1e9, result["phase_error"]))
        printed = figures(os.path.join(folder, "post.log"), ("phase_err_deg",))["phase_err_deg"]
        worst = max(spread["a"][-1][1], spread["b"][-1][1])
        if abs(worst - printed) > PHASE_AGREEMENT_DEG:
            raise MeasurementError(f"{folder}: phase error {worst:.4f} deg here, the bench printed {printed:.4f} deg")
    lock_limit, phase_limit = limit("mc_lock"), limit("mc_phase")
    plt.figure(figsize=SIZE)
    for name, marker, label in (("a", "o", "run a, from en"), ("b", "^", "run b, released from the wrong sense")):
        locks, phases = zip(*spread[name])
        plt.plot(locks, phases, marker, markersize=4, markerfacecolor="none" if name == "b" else None,
                 label=f"{label} (worst {max(locks):.0f} ns, {max(phases):.2f} deg)")
    plt.axvline(lock_limit, color="tab:red", linestyle=":", label=f"limits {lock_limit:.0f} ns, {phase_limit:.0f} deg")
    plt.axhline(phase_limit, color="tab:red", linestyle=":")
    plt.xlim(0, lock_limit * 1.1)
    plt.ylim(0, phase_limit * 1.1)
    plt.grid(True, linewidth=0.3)
    plt.title(f"{len(folders)} mismatch samples at ss_cold", fontsize="small")
    finish(out, describe(run), "lock time (ns)", "final phase error (deg)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kagami.plots")
    parser.add_argument("run", nargs="?", default="build/signoff/kagami_quad")
    parser.add_argument("--if5", help="run folder of make if5, for the 5 MHz transistor points")
    parser.add_argument("--s11", help="run folder of make s11-sweep")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--only", help="draw only these plots, with commas between the names")
    options = parser.parse_args(argv)

    plots = {
        "gain_if": lambda out: gain_if(options.run, out, options.if5),
        "lo_vtune": lambda out: lo_vtune(options.run, out),
        "s11": lambda out: s11_plot(options.run, out, options.s11),
        "startup_en": lambda out: startup_en(options.run, out),
        "mismatch": lambda out: mismatch(options.run, out),
    }
    chosen = options.only.split(",") if options.only else list(plots)
    unknown = [name for name in chosen if name not in plots]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}, expected one of {', '.join(plots)}")

    # Draw each plot from the run's own records, and list every one that could not be drawn
    try:
        progress(f"plots: drawing from {describe(options.run)}")
    except MeasurementError as error:
        progress(f"plots: {error}")
        return 1
    os.makedirs(options.out, exist_ok=True)
    failed = []
    for name in chosen:
        out = os.path.join(options.out, f"{name}.png")
        progress(f"plots: {out}")
        try:
            plots[name](out)
        except MeasurementError as error:
            progress(f"plots: {name}.png not drawn: {error}")
            failed.append(name)
            continue
        progress(f"plots: wrote {out}, {os.path.getsize(out) / 1e3:.0f} kB")
    if failed:
        progress(f"plots: not drawn: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
