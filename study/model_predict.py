# Model predictions on changed designs, against the transistors
import argparse
from concurrent.futures import ThreadPoolExecutor
import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/kagami_quad.toml"
# The prediction runs the model's block runs alone, so no transistor run of the changed receiver
# exists before the prediction is recorded.
PREDICT_CONFIG = "signoff/dev_model.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
GOAL_DB = 0.5
LIMIT_DB = 1.0
STAGES = ("model", "rx", "both")

# Each change is an exact text replacement in one cell file of the copy, made as often as given.
CHANGES = {
    "load_half": ("cells/lmv_load.sp", "rsil w=4u l=113.6u", "rsil w=4u l=56.8u", 2,
                  "IF load resistors halved (rsil 113.6 to 56.8 um, about 100 ohm)"),
    "lg_15n": ("cells/kagami_quad.sp", "ind_q10 l=20.5n", "ind_q10 l=15n", 1,
               "gate inductor Lg 20.5 to 15 nH"),
    "coupling_double": ("cells/rx_bias.sp", "sg13_lv_nmos w=4u l=1u ng=1 m=4 ad=1.36p",
                        "sg13_lv_nmos w=4u l=1u ng=1 m=8 ad=1.36p", 8,
                        "coupling tails doubled (0.2 to 0.4 mA, each mirror unit's m from 4 to 8)"),
    "ls_300p": ("cells/kagami_quad.sp", "xls src vss ind_q10 l=0.05n", "xls src vss ind_q10 l=0.3n", 1,
                "shared degeneration Ls 0.05 to 0.3 nH"),
}


def commit_of_root():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return commit + (" with uncommitted changes" if dirty else "")


def copy_project(name, folder):
    # Copy the sources, leaving out builds and git, and apply the one change
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    shutil.copytree(ROOT, folder, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    path, old, new, expected, _ = CHANGES[name]
    target = os.path.join(folder, path)
    with open(target) as handle:
        text = handle.read()
    count = text.count(old)
    if count != expected:
        raise SystemExit(f"{name}: {path} holds {count} copies of {old!r}, expected {expected}")
    with open(target, "w") as handle:
        handle.write(text.replace(old, new))


def figures(path):
    # The 'name = number' lines of a bench's own output
    if not os.path.isfile(path):
        raise SystemExit(f"missing output {path}")
    values = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return values


def bench(folder, config, name, out, log_name, at=()):
    command = ["signoff", "sim", config, name, "--corner", "tt", "--samples", "0", "-j", "1", "--out", out]
    for setting in at:
        command += ["--at", setting]
    print(f"model-predict: {' '.join(command)} in {folder}", flush=True)
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(out, f"{name}.signoff.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    logs = [os.path.join(root, log_name) for root, _, files in os.walk(os.path.join(out, "spec", name))
            if log_name in files]
    if len(logs) != 1:
        raise SystemExit(f"{out}: found {len(logs)} {log_name} files of bench {name}, expected one")
    return figures(logs[0])


def require(values, names, what, folder):
    missing = [name for name in names if name not in values]
    if missing:
        raise SystemExit(f"{what} printed no {', '.join(missing)}; see {folder}")


def predict(name, build):
    # Model stage: the copy, its layout and the model's block runs, kept for the rx stage
    folder = os.path.join(build, name, "project")
    copy_project(name, folder)
    subprocess.run(["make", "layout"], cwd=folder, check=True, capture_output=True)
    out = os.path.join(build, name, "model")
    model = bench(folder, PREDICT_CONFIG, "predict", out, "command.log")
    require(model, ("gain_bench_if_db", "code", "code_margin_mhz"), f"{name}: the model", out)
    model["commit"] = commit_of_root()
    with open(os.path.join(build, name, "prediction.json"), "w") as handle:
        json.dump(model, handle, indent=1)
    print(f"model-predict: {name}: model predicts {model['gain_bench_if_db']:.3f} dB at a 20 MHz IF, "
          f"code {model['code']:.0f} ({model['code_margin_mhz']:.2f} MHz from its boundary)", flush=True)
    return model


def measure(name, build):
    # Transistor stage: bench rx on the same copy, at the model's code
    path = os.path.join(build, name, "prediction.json")
    if not os.path.isfile(path):
        raise SystemExit(f"{name}: no prediction in {path}; run the model stage first")
    with open(path) as handle:
        model = json.load(handle)
    folder = os.path.join(build, name, "project")
    out = os.path.join(build, name, "rx")
    receiver = bench(folder, CONFIG, "rx", out, "post.log", at=(f"code={int(model['code'])}",))
    require(receiver, ("conv_gain_db", "if_mhz", "code", "search_code", "code_margin_mhz"), f"{name}: bench rx", out)
    if int(receiver["code"]) != int(model["code"]):
        raise SystemExit(f"{name}: bench rx ran code {receiver['code']:.0f}, not the model's code {model['code']:.0f}")
    return model, receiver


def row(name, model, receiver):
    predicted = model["gain_bench_if_db"]
    columns = [CHANGES[name][4], f"{predicted:.2f} dB (code {model['code']:.0f}, "
               f"{model['code_margin_mhz']:.2f} MHz from its boundary)"]
    if receiver is None:
        return "| " + " | ".join(columns + ["", "", "", "not run yet"]) + " |", None
    measured = receiver["conv_gain_db"]
    difference = predicted - measured
    verdict = "within the goal" if abs(difference) <= GOAL_DB else \
        "within the row's limit, past the goal" if abs(difference) <= LIMIT_DB else "miss"
    columns += [f"{measured:.2f} dB (IF {receiver['if_mhz']:.2f} MHz)",
                f"code {receiver['search_code']:.0f} ({receiver['code_margin_mhz']:.2f} MHz from its boundary)",
                f"{difference:+.2f} dB", verdict]
    print(f"model-predict: {name}: model {predicted:.3f} dB, transistors {measured:.3f} dB at code "
          f"{receiver['code']:.0f}, rx's own choice code {receiver['search_code']:.0f}, difference "
          f"{difference:+.3f} dB, {verdict}", flush=True)
    return "| " + " | ".join(columns) + " |", difference


def main():
    parser = argparse.ArgumentParser(description="model predictions on changed designs")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "predict"))
    parser.add_argument("--stage", choices=STAGES, default="both",
                        help="model: predict only; rx: run the transistors on a stored prediction")
    parser.add_argument("changes", nargs="*", default=list(CHANGES))
    arguments = parser.parse_args()
    unknown = [name for name in arguments.changes if name not in CHANGES]
    if unknown:
        raise SystemExit(f"unknown change {', '.join(unknown)}; known: {', '.join(CHANGES)}")
    os.makedirs(arguments.out, exist_ok=True)

    def work(name):
        if arguments.stage == "model":
            return predict(name, arguments.out), None
        if arguments.stage == "both":
            predict(name, arguments.out)
        return measure(name, arguments.out)

    # Each change runs its benches in turn, one core each; the changes run side by side.
    with ThreadPoolExecutor(max_workers=len(arguments.changes)) as pool:
        results = list(pool.map(work, arguments.changes))
    rows, status = [], 0
    for name, (model, receiver) in zip(arguments.changes, results):
        text, difference = row(name, model, receiver)
        rows.append(text)
        if difference is not None and abs(difference) > LIMIT_DB:
            status = 1
    commits = sorted({model["commit"] for model, _ in results})
    table = [f"Predictions on copies of {', '.join(commits)} (bench model at tt), then bench rx at tt on the "
             "same copy at the model's code.", "",
             "| change | model, 20 MHz IF | transistors, bench rx at the model's code | rx's own search "
             "| model less transistors | verdict |", "|---|---|---|---|---|---|"] + rows
    with open(os.path.join(arguments.out, f"results_{arguments.stage}.md"), "w") as handle:
        handle.write("\n".join(table) + "\n")
    print("\n".join(table))
    return status


if __name__ == "__main__":
    sys.exit(main())
