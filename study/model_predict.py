# Model predictions on changed designs, against the transistors
import argparse
from concurrent.futures import ThreadPoolExecutor
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/kagami_quad.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
GOAL_DB = 0.5
LIMIT_DB = 1.0

# Each change is an exact text replacement in one cell file of the copy, made as often as given.
CHANGES = {
    "load_half": ("cells/lmv_load.sp", "rsil w=4u l=113.6u", "rsil w=4u l=56.8u", 2,
                  "IF load resistors halved (rsil 113.6 to 56.8 um, about 100 ohm)"),
    "lg_15n": ("cells/kagami_quad.sp", "ind_q10 l=20.5n", "ind_q10 l=15n", 1,
               "gate inductor Lg 20.5 to 15 nH"),
}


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


def bench(folder, name, out, log_name):
    command = ["signoff", "sim", CONFIG, name, "--corner", "tt", "--samples", "0", "-j", "1", "--out", out]
    print(f"model-predict: {' '.join(command)} in {folder}", flush=True)
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(out, f"{name}.signoff.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    return figures(os.path.join(out, "spec", name, "tt", log_name))


def run_change(name, build):
    folder = os.path.join(build, name, "project")
    copy_project(name, folder)
    subprocess.run(["make", "layout"], cwd=folder, check=True, capture_output=True)
    model = bench(folder, "model", os.path.join(build, name, "model"), "command.log")
    if "gain_bench_if_db" not in model:
        raise SystemExit(f"{name}: the model printed no prediction; see {build}/{name}/model")
    print(f"model-predict: {name}: model predicts {model['gain_bench_if_db']:.3f} dB at a 20 MHz IF, "
          f"code {model['code']:.0f}", flush=True)
    receiver = bench(folder, "rx", os.path.join(build, name, "rx"), "post.log")
    receiver["code"] = figures(os.path.join(build, name, "rx", "spec", "rx", "tt", "rx_search.txt")).get("code")
    if "conv_gain_db" not in receiver:
        raise SystemExit(f"{name}: bench rx printed no gain; see {build}/{name}/rx")
    return model, receiver


def main():
    parser = argparse.ArgumentParser(description="model predictions on changed designs")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "predict"))
    parser.add_argument("changes", nargs="*", default=list(CHANGES))
    arguments = parser.parse_args()
    os.makedirs(arguments.out, exist_ok=True)
    rows = []
    status = 0
    # Each change runs its two benches in turn, one core each; the changes run side by side.
    with ThreadPoolExecutor(max_workers=len(arguments.changes)) as pool:
        results = list(pool.map(lambda name: run_change(name, arguments.out), arguments.changes))
    for name, (model, receiver) in zip(arguments.changes, results):
        predicted, measured = model["gain_bench_if_db"], receiver["conv_gain_db"]
        difference = predicted - measured
        verdict = "within the goal" if abs(difference) <= GOAL_DB else \
            "within the row's limit, past the goal" if abs(difference) <= LIMIT_DB else "miss"
        if abs(difference) > LIMIT_DB:
            status = 1
        rows.append(f"| {CHANGES[name][4]} | {predicted:.2f} dB (code {model['code']:.0f}) | {measured:.2f} dB "
                    f"(code {receiver['code']:.0f}, IF {receiver['if_mhz']:.2f} MHz) "
                    f"| {difference:+.2f} dB | {verdict} |")
        print(f"model-predict: {name}: model {predicted:.3f} dB, transistors {measured:.3f} dB, "
              f"difference {difference:+.3f} dB, {verdict}", flush=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    print(f"model-predict: copies of {commit}{' with uncommitted changes' if dirty else ''}")
    table = [f"Copies of {commit}{' with uncommitted changes' if dirty else ''}, bench model then bench rx at tt.", "",
             "| change | model, 20 MHz IF | transistors, bench rx | model less transistors | verdict |",
             "|---|---|---|---|---|"] + rows
    with open(os.path.join(arguments.out, "results.md"), "w") as handle:
        handle.write("\n".join(table) + "\n")
    print("\n".join(table))
    return status


if __name__ == "__main__":
    sys.exit(main())
