# Power-up with en low: how long the gate hold takes to settle, and the first start from en after it
import math
import os
import sys

import numpy as np

from kagami import startup
from kagami.records import (MeasurementError, check_span, column_names, progress, read_scalars, read_wave, run,
                            write_number_raw)

HOLD_NODES = ("gi", "gq", "bi", "bq")
# The wait is the settling time rounded up to a whole microsecond, the figure that the datasheet gives
WAIT_GRAIN = 1e-6
# Run 2 holds at its state after the wait every node that is more than 1 mV from the settled off state
HELD_BAND = 1e-3


def read_off_state(path):
    # One row from the operating point with en low; its first column is ngspice's scale, not a node
    if not os.path.isfile(path):
        raise MeasurementError(f"missing file {path}")
    with open(path) as handle:
        names = column_names(handle.readline())
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) != 1 or len(rows[0]) != len(names):
        raise MeasurementError(f"{path}: expected one row of {len(names)} values")
    values = dict(zip(names, (float(field) for field in rows[0])))
    missing = [name for name in HOLD_NODES if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no column for {', '.join(missing)}")
    return {name: values[name] for name in HOLD_NODES}


def settling(off_path, hold_path, ramp, band):
    # Time after vdd is full from which every hold node stays within band of its settled off value
    off = read_off_state(off_path)
    wave = read_wave(hold_path, ("time",) + HOLD_NODES)
    time = wave["time"]
    settled = {}
    for name in HOLD_NODES:
        away = np.abs(wave[name] - off[name]) > band
        if away[-1]:
            raise MeasurementError(f"{hold_path}: {name} is {wave[name][-1]:.4f} V at the end of the run, "
                                   f"more than {band * 1e3:.0f} mV from its off value {off[name]:.4f} V")
        last_away = np.nonzero(away)[0]
        settled[name] = (time[last_away[-1] + 1] if last_away.size else time[0]) - ramp
        progress(f"powerup: {name} settles within {band * 1e3:.0f} mV of {off[name]:.4f} V "
                 f"{settled[name] * 1e6:.2f} us after vdd is full")
    return settled


def read_ascii_raw(path):
    # The last point of every vector in an ngspice ASCII raw file
    if not os.path.isfile(path):
        raise MeasurementError(f"missing file {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + index].split()[1].lower() for index in range(count)]
        values = lines.index("Values:") + 1
        fields = " ".join(lines[values:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasurementError(f"{path}: not an ASCII raw file ({error})") from error
    if len(fields) != points * (count + 1) or points < 1:
        raise MeasurementError(f"{path}: {len(fields)} fields for {points} points of {count} vectors")
    last = fields[-count:]
    return dict(zip(names, (float(field) for field in last)))


def node_voltages(values):
    # The node voltages among a plot's vectors, which ngspice names v(node), by node name
    return {name[2:-1]: value for name, value in values.items() if name.startswith("v(") and name.endswith(")")}


def held_nodes(off_path, state_path):
    # Nodes that the wait leaves more than HELD_BAND from the settled off state, with their values
    # there, and the largest distance among the nodes that run 2 solves instead
    off = node_voltages(read_ascii_raw(off_path))
    state = node_voltages(read_ascii_raw(state_path))
    # Internal device nodes take no .ic, and the op solves them from the nodes around them
    common = sorted(name for name in set(off) & set(state) if "#" not in name)
    if not {"xdut.xrx.gi", "xdut.xrx.gq", "xdut.bi", "xdut.bq"} <= set(common) or len(common) < 10:
        raise MeasurementError(f"{state_path}: {len(common)} nodes to compare, or a hold node is missing")
    distance = {name: abs(state[name] - off[name]) for name in common}
    held = {name: state[name] for name in common if distance[name] > HELD_BAND}
    solved = max(distance[name] for name in common if name not in held)
    return held, solved, distance


def write_start_deck(run_deck, off_path, state_path, sigma, out_path):
    # Run 2: this study's deck, as signoff wrote it into the run folder, with its control block
    # replaced by the start from en and every node that the wait left off its off state held there
    with open(run_deck) as handle:
        text = handle.read()
    if "study.powerup deck" not in text or text.count(".control") != 1 or text.count(".endc") != 1:
        raise MeasurementError(f"{run_deck}: not the power-up deck with one control block")
    body = text[:text.index(".control")]
    held, solved, distance = held_nodes(off_path, state_path)
    worst = sorted(held, key=distance.get, reverse=True)[:5]
    progress(f"powerup: {len(held)} nodes held at their state after the wait, farthest "
             + ", ".join(f"{name} {distance[name] * 1e3:.1f} mV" for name in worst)
             + f"; the others are at most {solved * 1e3:.2f} mV from the off state")
    ic_lines = "".join(f".ic v({name})={value:.9e}\n" for name, value in sorted(held.items()))
    control = ("* the start from en out of the state after the wait, written by study.powerup\n" + ic_lines +
               ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
               f"alterparam sig={sigma}\nalterparam ramped=0\nalterparam ten=5n\nreset\n"
               "tran 10p 405n\n"
               "let tip = v(xdut.xrx.tip)\nlet tin = v(xdut.xrx.tin)\n"
               "let tqp = v(xdut.xrx.tqp)\nlet tqn = v(xdut.xrx.tqn)\n"
               "wrdata powerup_start.dat tip tin tqp tqn ifip ifin ifqp ifqn\n.endc\n.end\n")
    with open(out_path, "w") as handle:
        handle.write(body + control)
    return held, solved


def decide_wait(off_path, hold_path, ramp, band, wait_path):
    if os.path.exists(wait_path):
        os.remove(wait_path)
    settled = settling(off_path, hold_path, ramp, band)
    slowest = max(settled.values())
    wait = math.ceil(slowest / WAIT_GRAIN) * WAIT_GRAIN
    progress(f"powerup: slowest hold node settled {slowest * 1e6:.2f} us after vdd is full, "
             f"en rises {wait * 1e6:.0f} us after it")
    write_number_raw(wait_path, "power-up wait", "wait", "wait", "time", f"{wait:.6e}")


def measure(folder):
    scalars = read_scalars(os.path.join(folder, "powerup.txt"), ("t_ramp", "band", "t_enable", "t_wait", "t_stop"))
    settled = settling(os.path.join(folder, "powerup_off.dat"), os.path.join(folder, "powerup_hold.dat"),
                       scalars["t_ramp"], scalars["band"])
    held, solved, _ = held_nodes(os.path.join(folder, "powerup_off.raw"), os.path.join(folder, "powerup_state.raw"))
    wave_path = os.path.join(folder, "powerup_start.dat")
    progress(f"powerup: reading {wave_path}")
    wave = read_wave(wave_path, startup.WAVE)
    check_span(wave, wave_path, scalars["t_stop"])
    result = startup.lock(wave, scalars["t_enable"], "powerup start")
    figures = {f"{name}_settle_us": value * 1e6 for name, value in settled.items()}
    figures.update({
        "wait_us": scalars["t_wait"] * 1e6,
        "held_nodes": len(held),
        "solved_node_mv": solved * 1e3,
        "lock_ns": result["lock"] * 1e9,
        "phase_err_deg": result["phase_error"],
        "amp_mv": result["amplitude"] * 1e3,
    })
    return figures


if __name__ == "__main__":
    if len(sys.argv) == 7 and sys.argv[1] == "wait":
        try:
            decide_wait(sys.argv[2], sys.argv[3], float(sys.argv[4]), float(sys.argv[5]), sys.argv[6])
        except MeasurementError as error:
            print(f"powerup: {error}", file=sys.stderr)
            sys.exit(1)
        sys.exit(0)
    if len(sys.argv) == 7 and sys.argv[1] == "deck":
        try:
            write_start_deck(*sys.argv[2:])
        except MeasurementError as error:
            print(f"powerup: {error}", file=sys.stderr)
            sys.exit(1)
        sys.exit(0)
    if len(sys.argv) != 1:
        print("powerup: give no argument; or wait, the off state, the hold record, the ramp, the band and "
              "the file to write; or deck, the run deck, the off and after-wait states, the seed and the deck "
              "to write", file=sys.stderr)
        sys.exit(2)
    sys.exit(run("powerup", measure))
