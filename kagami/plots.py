# Datasheet plots from a sign-off run
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kagami import spectra
from kagami.records import read_wave

CORNERS = ("tt", "ss_cold", "ff_hot")
TANKS = ("time", "tip", "tin", "tqp", "tqn")


def figures(path):
    # Read the 'name = number' lines that a post script printed
    values = {}
    with open(path) as stream:
        for line in stream:
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


def finish(out, xlabel, ylabel):
    # Label, lay out and write the current figure
    plt.xlabel(xlabel)
    plt.ylabel(ylabel)
    plt.legend()
    plt.tight_layout()
    plt.savefig(out, dpi=80)
    plt.close()


def lo_tuning(run, out):
    plt.figure(figsize=(6, 4))
    for corner in CORNERS:
        values = figures(os.path.join(run, "spec", "lo", corner, "post.log"))
        codes = range(8)
        low = [values[f"f_low_mhz_{code}"] for code in codes]
        high = [values[f"f_high_mhz_{code}"] for code in codes]
        plt.fill_between(codes, low, high, alpha=0.3, label=corner)
    plt.axhspan(2400, 2483.5, color="k", alpha=0.1, label="band")
    finish(out, "bank code", "LO from vtune 0.1 to 1.1 V (MHz)")


def startup(run, out):
    plt.figure(figsize=(6, 4))
    for name, label in (("a", "from en rising at 5 ns"), ("b", "released from the wrong sense")):
        wave = read_wave(os.path.join(run, "spec", "startup", "tt", f"startup_{name}.dat"), TANKS)
        time = wave["time"]
        starts, _, phase = spectra.cycle_phases(time, wave["tip"] - wave["tin"], wave["tqp"] - wave["tqn"], 0, time[-1])
        plt.plot(starts * 1e9, phase, label=label)
    plt.axhline(-90, color="k", linewidth=0.5)
    finish(out, "time (ns)", "LO phase of Q against I (deg)")


def main(run, folder):
    # Draw each plot from the run's own records
    os.makedirs(folder, exist_ok=True)
    for name, draw in (("lo_tuning.png", lo_tuning), ("startup.png", startup)):
        print(f"plots: {name}", file=sys.stderr)
        draw(run, os.path.join(folder, name))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/kagami_quad", "doc"))
