# Start-up lock against the record's length
import os
import sys

import numpy as np

from kagami import startup
from kagami.records import MeasurementError, progress, read_scalars, read_wave

CUT_STEP = 5e-9
FIRST_END = 205e-9
SHOWN_ENDS = (225e-9, 250e-9, 275e-9, 300e-9, 350e-9, 400e-9)


def readings(time, tank_i, tank_q, begin, ends):
    # Lock read on the record cut at each end, in ns, or None where that cut reads no lock
    found = {}
    for end in ends:
        try:
            lock = startup.read_lock(time, tank_i, tank_q, begin, end, "cut")["lock"]
        except MeasurementError:
            lock = None
        found[round(end * 1e10)] = None if lock is None else lock * 1e9
    return found


def study_run(folder):
    # Read run a on every 5 ns cut, and find the first end at which the bench's rule counts a lock
    scalars = read_scalars(os.path.join(folder, "startup.txt"), ("t_enable_a", "t_stop_a"))
    wave = read_wave(os.path.join(folder, "startup_a.dat"), startup.WAVE)
    time = wave["time"]
    tank_i, tank_q = startup.tanks(wave)
    begin = scalars["t_enable_a"]
    ends = np.arange(FIRST_END - startup.CUTS[-1], time[-1] + 1e-12, CUT_STEP)
    found = readings(time, tank_i, tank_q, begin, ends)

    settled_at = None
    for end in ends[ends >= FIRST_END]:
        locks = [found.get(round((end - cut) * 1e10)) for cut in startup.CUTS]
        if None not in locks and max(locks) - min(locks) <= startup.SETTLE_TOLERANCE * 1e9:
            settled_at = end
            break
    shown = {end: found.get(round(end * 1e10)) for end in SHOWN_ENDS if end <= time[-1] + 1e-12}
    return settled_at, shown


def main(root):
    folders = sorted(os.path.join(root, name) for name in os.listdir(root))
    if not folders:
        raise MeasurementError(f"no run folders in {root}")
    header = "run".ljust(22) + "settled at".rjust(12) + "".join(f"{end * 1e9:>9.0f} ns" for end in SHOWN_ENDS)
    print(header)
    for folder in folders:
        progress(f"startup-settle: reading {folder}")
        settled_at, shown = study_run(folder)
        cells = "".join(f"{shown[end]:>12.1f}" if shown.get(end) is not None else f"{'none':>12s}"
                        for end in SHOWN_ENDS)
        settled = "never" if settled_at is None else f"{settled_at * 1e9:.0f} ns"
        print(os.path.basename(folder).ljust(22) + settled.rjust(12) + cells, flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: python3 -m study.startup_settle RUNS_FOLDER", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1])
    except MeasurementError as error:
        print(f"startup-settle: {error}", file=sys.stderr)
        sys.exit(1)
