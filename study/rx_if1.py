# Bench rx at the specification's 1 MHz IF against the model's 1 MHz figure
import argparse
import glob
import os
import subprocess
import sys

from study.model_predict import figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_CONFIG = "signoff/kagami_quad.toml"
RX_CONFIG = "signoff/dev_rx_if1.toml"
FIF = 1e6
LIMIT_DB = 1.0


def simulate(config, bench, out, *options):
    command = ["signoff", "sim", config, bench, "--corner", "tt", "--samples", "0", "-j", "1", "--out", out, *options]
    print(f"rx-if1: {' '.join(command)}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr, end="", flush=True)
    logs = glob.glob(os.path.join(out, "spec", bench, "tt*", "command.log" if bench == "model" else "post.log"))
    if len(logs) != 1:
        raise SystemExit(f"rx-if1: bench {bench} left {len(logs)} output logs in {out}")
    return figures(logs[0])


def main():
    parser = argparse.ArgumentParser(description="bench rx at a 1 MHz IF against the model")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "rx-if1"))
    arguments = parser.parse_args()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    source = f"{commit}{' with uncommitted changes' if dirty else ''}"

    # Run the model first, for its code and its 1 MHz gain
    model = simulate(MODEL_CONFIG, "model", os.path.join(arguments.out, "model"))
    if "code" not in model or "gain_1mhz_db" not in model:
        raise SystemExit(f"rx-if1: the model printed no code or 1 MHz gain; see {arguments.out}/model")
    code = int(model["code"])

    # Run the receiver at 1 MHz at the model's code
    receiver = simulate(RX_CONFIG, "rx", os.path.join(arguments.out, "rx"), "--at", f"fif={FIF:g}",
                        "--at", f"code={code}")
    needed = ("conv_gain_db", "code", "search_code", "code_margin_mhz", "if_mhz", "lo_read_error_mhz")
    if any(name not in receiver for name in needed):
        raise SystemExit(f"rx-if1: bench rx printed no gain; see {arguments.out}/rx")

    # Print both gains and codes, a miss too
    difference = model["gain_1mhz_db"] - receiver["conv_gain_db"]
    verdict = "within" if abs(difference) <= LIMIT_DB else "outside"
    lines = [
        f"Commit {source}, tt, bench model then bench rx at fif = {FIF / 1e6:g} MHz.",
        "",
        "| | gain (dB) | code | IF (MHz) |",
        "|---|---|---|---|",
        f"| model | {model['gain_1mhz_db']:.3f} | {code} (its own search) | {FIF / 1e6:g} |",
        f"| transistors, bench rx | {receiver['conv_gain_db']:.3f} | {receiver['code']:.0f} "
        f"(its search chose {receiver['search_code']:.0f}, {receiver['code_margin_mhz']:.3f} MHz from a boundary) "
        f"| {receiver['if_mhz']:.4f} |",
        "",
        f"Model less transistors {difference:+.3f} dB, {verdict} the {LIMIT_DB:g} dB of model_gain. "
        f"The LO over the analysed window sat {receiver['lo_read_error_mhz']:+.3f} MHz from the main run's reading.",
    ]
    with open(os.path.join(arguments.out, "results.md"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
