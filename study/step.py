# Transient step study
import os
import re
import sys
import tomllib

from kagami import spectra
from kagami.lo import measure as measure_lo
from kagami.records import (MeasurementError, check_span, format_figures, progress, read_scalars, read_wave,
                            run)
from kagami.rx import IF_NODES, WAVE, check_operating_point, check_search, conversion
from kagami.rx import measure as measure_bench_rx
from kagami.startup import WAVE as STARTUP_WAVE, lock, measure_startup

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPECIFICATIONS = ("signoff/kagami_quad.limits.toml", "signoff/kagami_quad.toml")
CODES = 8
STEPS = 2
# The project takes a new step only where every figure moves by less than this share of its margin
MARGIN_SHARE = 0.1
ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")
TIMEPOINTS = re.compile(r"(Accepted|Rejected) timepoints = ([0-9]+)")
RX_RECORDS = (("search", 200e-9), ("settle", 260e-9), ("main", None))
STARTUP_RECORDS = (("run_a", "t_stop_a"), ("run_b", "t_stop_b"))
STARTUP_BEGINS = (("a", "t_enable_a"), ("b", "t_release_b"))
# Figures of the copied benches that share a row with another figure
ROW_FIGURES = {"lock_a_ns": "lock_ns", "phase_err_a_deg": "phase_err_deg", "phase_err_b_deg": "phase_err_deg"}
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
LO_HELD_RUNS = 2
RX_BENCH_SEARCH = 120e-9


def limits(bench):
    # Collect each figure's limits from the specification rows of the bench
    found = {}
    for name in SPECIFICATIONS:
        with open(os.path.join(ROOT, name), "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
        for row in rows:
            prefix, _, figure = row["figure"].partition(".")
            if prefix != bench:
                continue
            for sense in ("min", "max"):
                if sense in row:
                    found.setdefault(figure, {})[sense] = row[sense]
    if not found:
        raise MeasurementError(f"no specification row judges bench {bench}")
    return found


def margin(value, bounds):
    # Distance from the nearer limit, negative when the figure misses it
    distances = []
    if "min" in bounds:
        distances.append(value - bounds["min"])
    if "max" in bounds:
        distances.append(bounds["max"] - value)
    return min(distances)


def log_text(folder):
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise MeasurementError(f"missing file {path}")
    with open(path) as handle:
        return handle.read()


def analysis_times(folder, count):
    # ngspice reports each transient's time after it, in run order
    text = log_text(folder)
    times = [float(value) for value in ANALYSIS_TIME.findall(text)]
    if len(times) != count:
        raise MeasurementError(f"{folder}: {len(times)} analysis times in run.log, expected {count}")
    return times, TIMEPOINTS.findall(text)


def compare(steps, bounds, label):
    # Print each figure's move from the first step to the second against its margin
    first, second = steps
    figures = {}
    worst = 0.0
    for name, value in first["figures"].items():
        other = second["figures"][name]
        change = other - value
        figures[f"change_{name}"] = change
        if name not in bounds:
            progress(f"{label}: {name} {value:.4f} at {first['step_ps']:g} ps, {other:.4f} at "
                     f"{second['step_ps']:g} ps, change {change:+.4f}")
            continue
        room = margin(value, bounds[name])
        if room <= 0:
            raise MeasurementError(f"{label}: {name} is {value:.4f}, no margin to judge the change against")
        share = abs(change) / room
        figures[f"margin_{name}"] = room
        figures[f"share_{name}"] = share
        worst = max(worst, share)
        progress(f"{label}: {name} {value:.4f} at {first['step_ps']:g} ps, {other:.4f} at "
                 f"{second['step_ps']:g} ps, change {change:+.4f} against a margin of {room:.4f} "
                 f"({share * 100:.2f} percent)")
    figures["share_worst"] = worst
    figures["within_share"] = int(worst < MARGIN_SHARE)
    progress(f"{label}: largest change is {worst * 100:.2f} percent of its margin, "
             f"{'under' if worst < MARGIN_SHARE else 'not under'} a tenth")
    return figures


def rx_step(folder, scalars, index):
    label = f"step {scalars[f'step_{index}'] * 1e12:g} ps"
    search_path = os.path.join(folder, f"search_{index}.txt")
    search = read_scalars(search_path, ("code",) + tuple(f"f_code{code}" for code in range(CODES)))
    check_search(search, scalars[f"code_{index}"], search_path)
    wave_path = os.path.join(folder, f"main_{index}.dat")
    progress(f"{label}: reading {wave_path}")
    wave = read_wave(wave_path, WAVE)
    check_span(wave, wave_path, scalars[f"t_stop_{index}"])
    check_operating_point(wave, wave_path)
    result = conversion(wave, scalars[f"f_rf_{index}"], scalars[f"v_avail_{index}"], label)

    # Take the supply figures over the analysed window, as bench rx does
    time = wave["time"]
    start, stop = result["start"], result["stop"]
    vdd = scalars[f"vdd_{index}"]
    drop = max(vdd - spectra.mean(time, wave[node], start, stop) for node in IF_NODES)
    headroom = min(spectra.minimum(time, wave[tail] - wave["src"], start, stop) for tail in ("taili", "tailq"))
    supply = spectra.mean(time, wave["idd"], start, stop)
    if supply <= 0:
        raise MeasurementError(f"{label}: mean idd is {supply * 1e3:.3f} mA, not drawn from the supply")
    return {
        "step_ps": scalars[f"step_{index}"] * 1e12,
        "code": int(scalars[f"code_{index}"]),
        "stop": scalars[f"t_stop_{index}"],
        "search": {code: search[f"f_code{code}"] / 1e6 for code in range(CODES)},
        "figures": {
            "conv_gain_db": result["gain"],
            "gain_i_db": result["gains"]["I"],
            "gain_q_db": result["gains"]["Q"],
            "iq_phase_err_deg": abs(result["if_phase"] - 90),
            "drop_mv": drop * 1e3,
            "vds_gm_mv": headroom * 1e3,
            "power_mw": (supply * vdd + scalars[f"p_ref_w_{index}"]) * 1e3,
            "lo_mhz": result["f_lo"] / 1e6,
        },
    }


def measure_rx(folder):
    scalars = read_scalars(os.path.join(folder, "step.txt"))
    for index in range(STEPS):
        for key in ("step", "f_rf", "v_avail", "vdd", "p_ref_w", "code", "t_stop"):
            if f"{key}_{index}" not in scalars:
                raise MeasurementError(f"{folder}: step {index} has no {key}")
    steps = [rx_step(folder, scalars, index) for index in range(STEPS)]
    if steps[0]["code"] != steps[1]["code"]:
        progress(f"rx flow: the search picks code {steps[0]['code']} at {steps[0]['step_ps']:g} ps "
                 f"and code {steps[1]['code']} at {steps[1]['step_ps']:g} ps")

    # Add the CPU time of each transient, three a step
    times, points = analysis_times(folder, len(RX_RECORDS) * STEPS)
    figures = {}
    for index, step in enumerate(steps):
        suffix = f"{step['step_ps']:g}ps"
        cpu = times[len(RX_RECORDS) * index:len(RX_RECORDS) * (index + 1)]
        length = sum(span or step["stop"] for _, span in RX_RECORDS)
        for (record, _), seconds in zip(RX_RECORDS, cpu):
            figures[f"cpu_{record}_s_{suffix}"] = seconds
        figures[f"cpu_per_ns_{suffix}"] = sum(cpu) / (length * 1e9)
        progress(f"rx flow at {suffix}: search, settle and main run take "
                 + ", ".join(f"{seconds:.1f}" for seconds in cpu)
                 + f" CPU s, {sum(cpu) / (length * 1e9):.3f} s per ns")
        progress(f"rx flow at {suffix}: search reads " + ", ".join(
            f"code {code} {value:.2f}" for code, value in step["search"].items()) + " MHz")
        figures[f"code_{suffix}"] = step["code"]
        for name, value in step["figures"].items():
            figures[f"{name}_{suffix}"] = value
    for kind, count in points:
        progress(f"rx flow: {kind.lower()} timepoints in the main runs, {count}")
    figures.update(compare(steps, limits("rx"), "rx flow"))
    return figures


def measure_copy(folder, bench):
    # Measure the copied bench as the bench does and add its step and CPU times
    scalars = read_scalars(os.path.join(folder, "step.txt"), ("step",))
    if bench == "rx":
        figures = measure_bench_rx(folder)
        spans = read_scalars(os.path.join(folder, "rx_main.txt"), ("t_stop",))
        records = [("search", RX_BENCH_SEARCH), ("main", spans["t_stop"])]
    elif bench == "startup":
        figures = measure_startup(folder)
        spans = read_scalars(os.path.join(folder, "startup.txt"), tuple(key for _, key in STARTUP_RECORDS))
        records = [(name, spans[key]) for name, key in STARTUP_RECORDS]

        # Judge each run on its own for its phase and amplitude
        for run_name, key in STARTUP_BEGINS:
            wave = read_wave(os.path.join(folder, f"startup_{run_name}.dat"), STARTUP_WAVE)
            result = lock(wave, spans[key], f"startup run {run_name}")
            figures[f"phase_err_{run_name}_deg"] = result["phase_error"]
            figures[f"amp_{run_name}_mv"] = result["amplitude"] * 1e3
    else:
        figures = measure_lo(folder)
        spans = read_scalars(os.path.join(folder, "lo.txt"), ("states", "t_lead", "t_state", "t_settle"))
        records = [("stepped", spans["t_lead"] + spans["states"] * spans["t_state"])]
        records += [(f"held_{index}", spans["t_settle"]) for index in range(1, LO_HELD_RUNS + 1)]
    times, _ = analysis_times(folder, len(records))
    figures["step_ps"] = scalars["step"] * 1e12
    for (name, _), seconds in zip(records, times):
        figures[f"cpu_{name}_s"] = seconds
    figures["cpu_per_ns"] = sum(times) / (sum(span for _, span in records) * 1e9)
    progress(f"{bench} at {scalars['step'] * 1e12:g} ps: transients take "
             + ", ".join(f"{seconds:.1f}" for seconds in times) + " CPU s")
    return figures


def printed_figures(folder):
    # Read the figures that the post printed for one run of a copied bench
    path = os.path.join(folder, "post.log")
    if not os.path.isfile(path):
        raise MeasurementError(f"missing file {path}")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE_LINE.match(line.strip())
            if not match:
                continue
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{path}: {line.strip()!r} is not a figure") from None
    if "step_ps" not in figures:
        raise MeasurementError(f"{path}: no step_ps, the post did not finish")
    return figures


def compare_runs(bench, first, second):
    # Compare two runs of a copied bench, each at its own step, against the rows' limits
    runs = [printed_figures(folder) for folder in (first, second)]
    bounds = limits(bench)
    for figure, row in ROW_FIGURES.items():
        if row in bounds:
            bounds.setdefault(figure, bounds[row])
    skipped = ("step_ps", "op_offset_mv")
    steps = [{
        "step_ps": figures["step_ps"],
        "figures": {name: value for name, value in figures.items()
                    if name not in skipped and not name.startswith("cpu_")},
    } for figures in runs]
    missing = set(steps[0]["figures"]) ^ set(steps[1]["figures"])
    if missing:
        raise MeasurementError(f"the two runs differ in figures {sorted(missing)}")
    for figures in runs:
        for name, value in figures.items():
            if name.startswith("cpu_"):
                progress(f"{bench} at {figures['step_ps']:g} ps: {name} {value:.2f}")
    return compare(steps, bounds, bench)


def measure(folder, mode):
    if mode == "rx":
        return measure_rx(folder)
    if mode == "rx_bench":
        return measure_copy(folder, "rx")
    if mode in ("startup", "lo"):
        return measure_copy(folder, mode)
    raise MeasurementError(f"unknown mode {mode!r}, expected rx, rx_bench, startup or lo")


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "compare":
        try:
            lines = format_figures(compare_runs(*sys.argv[2:]))
        except MeasurementError as error:
            print(f"step compare: {error}", file=sys.stderr)
            sys.exit(1)
        print("\n".join(lines))
        sys.exit(0)
    if len(sys.argv) != 2:
        print("step: give the flow (rx, rx_bench, startup or lo), or compare, the bench and two run folders",
              file=sys.stderr)
        sys.exit(2)
    sys.exit(run(f"step {sys.argv[1]}", measure, sys.argv[1]))
