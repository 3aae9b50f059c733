# Block runs of the LTV model
import math
import os
import re
import shutil
import subprocess

import numpy as np

from kagami import rx, spectra
from kagami.records import MeasurementError, check_span, progress, read_scalars, read_wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "cells", "kagami_quad.sp")

# the benches' sources, which the block runs repeat
SOURCE_RESISTANCE = 50.0
BOND_WIRE = 1.5e-9
VCM_DROP = 0.19
VTUNE = 0.6
IREF = 50e-6
CODE = 3
# The code search holds each code 15 ns and reads 10 LO cycles from 8 ns after its step, with
# bench rx's timing, and keeps the code nearest its target. It steps at 5 ps with M1's gate bias
# held, where bench rx steps at 10 ps with the loops closed, so the two read the codes a few MHz
# apart and can choose different codes near a boundary.
CODES = 8
SEARCH_HOLD = 15e-9
SEARCH_READ = 8e-9
SEARCH_CYCLES = 10
SEARCH_TARGET = 2.442e9
KICK = 100e-6

# frozen states of one LO period, and the sidebands of the conversion matrix
STATES = 32
HARMONICS = (1, 3, 5)
LO_PERIODS = 20
SWEEP_POINTS_PER_DECADE = 200
SWEEP_LOW = 1e5
# The tank is first swept over 35 percent either side of the LO in 1 percent steps. With the
# pairs off its resonance lies within a few percent of the running LO (3.6 percent under it at
# tt), and its phase zero and the phase slope there place the tank and mismatch sweeps. Each of
# those spans two 3 dB half-bands either side of the resonance, so a Q estimate up to twice too
# high still keeps the band inside.
PLACE_SPAN = 0.35
PLACE_POINTS = 71
TANK_BANDS = 2.0
TANK_POINTS = 401
# The drawn tanks are compared by their phase zero, which a grid of a fiftieth of the 3 dB band
# (7 MHz at Q 7) places within a few kHz.
MISMATCH_BANDS = 2.0
MISMATCH_POINTS = 101
SAMPLES = 20

# The oscillator starts from its operating point with a kick and is read over its last 20 LO
# periods (8 ns). Held 400 ns at tt, ss_cold and ff_hot, a record cut at 30 ns reads its
# amplitude and tail currents within 0.022 percent, low, and its LO within 0.035 MHz of the 400 ns
# reading. The block stops at 40 ns, where the worst corner reads 0.019 percent low (ff_hot) and
# 0.017 MHz high (ss_cold); the spare 10 ns are for a design that starts more slowly. A window
# whose halves differ by more than 0.2 percent is refused; every corner was within 0.06 percent
# by 25 ns, and a record cut at 20 ns, still 0.8 percent low at ff_hot, differs by 1.2 percent.
OSCILLATOR_STOP = 40e-9
SETTLE_CHECK = 0.002

# The comparison run places the tone 20 MHz above the oscillator block's LO and analyses the last
# two IF periods (about 100 ns). At tt a window starting 67 ns after the kick reads the gain within
# 0.015 dB of one starting at 109 ns, so 60 ns of settling is enough before the two periods.
# The whole receiver's LO sits under the block's, which raises the IF and shortens the two periods.
# The record holds two periods for a receiver LO up to COMPARISON_LO_ABOVE over the block's, and
# the comparison stops beyond that rather than read a window that starts inside the settle.
COMPARISON_IF = 20e6
COMPARISON_SETTLE = 60e-9
COMPARISON_LO_ABOVE = 1e6
COMPARISON_EMF = 2e-3

CELLS = {"I": ("tip", "tin", "taili", "ctaili", "ifip", "ifin"),
         "Q": ("tqp", "tqn", "tailq", "ctailq", "ifqp", "ifqn")}
TANK_NODES = ("tip", "tin", "tqp", "tqn")
TAILS = ("taili", "tailq", "ctaili", "ctailq")
GATES = ("gia", "gib", "gqa", "gqb", "kia", "kib", "kqa", "kqb")
# every net on a switching device is held in the frozen states and is a node of the conversion matrix
HELD = TANK_NODES + TAILS + GATES
IF_PAIRS = (("ifip", "ifin"), ("ifqp", "ifqn"))
# ammeters of the oscillator block: name, the side of M1's drain or the bias sink, the tail
AMMETERS = (("ami", "mi", "taili"), ("amq", "mq", "tailq"), ("aci", "bci", "ctaili"), ("acq", "bcq", "ctailq"))
CELL_NETS = {"I": ("tip", "tin", "taili", "ctaili", "gia", "gib", "kia", "kib"),
             "Q": ("tqp", "tqn", "tailq", "ctailq", "gqa", "gqb", "kqa", "kqb")}
EXCITATIONS = (("tip", "tqp"), ("tin", "tqn"), ("taili",), ("tailq",), ("ctaili", "ctailq"),
               ("gia", "gqa"), ("gib", "gqb"), ("kia", "kqa"), ("kib", "kqb"))
CONTROL = ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
NGSPICE_ERROR = re.compile(
    r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such command|"
    r"unable to open|undefined parameter|is not a valid|transient op started", re.I | re.M)


def corner():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise MeasurementError(f"{name} {os.environ[name]} is not a file")
    return {
        "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": os.environ["SIGNOFF_DIR"], "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }


def top_text():
    # The receiver top without its leaf includes, which the sign-off netlist supplies
    with open(TOP) as handle:
        return "".join(line for line in handle if not line.lower().startswith(".include"))


def prelude(title, site, header=None):
    return (f"* {title}\n.include \"{header or site['header']}\"\n.include \"{site['netlist']}\"\n"
            f"{top_text()}\n")


def simulate(name, text, site):
    # Run one deck in its own folder; any ngspice error, a non-zero exit or a missing output fails
    # Start from an empty folder, since some decks append to their records
    folder = os.path.join(site["folder"], name)
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text + "\n.end\n")
    progress(f"model: running {name}")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    found = NGSPICE_ERROR.search(log)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise MeasurementError(f"model block {name} failed: {reason}; see {folder}/{name}.log")
    return folder


def echo(file, name, expression):
    return f"let value = {expression}\necho \"{name} = $&value\" >> {file}\n"


def read_rows(path, columns):
    # Rows of numbers that wrdata appended without a header
    if not os.path.isfile(path):
        raise MeasurementError(f"missing file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: unreadable number") from None
    data = np.array(rows)
    if data.size == 0 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: no rows, or a value that is not finite")
    return data


def supplies(code=CODE):
    bits = [(int(code) >> bit) & 1 for bit in range(3)]
    lines = ["vvdd vdd 0 {vdd}", f"vcm vcmref 0 {{vdd-{VCM_DROP}}}", "ven en 0 {vdd}", f"vtn vtune 0 {VTUNE}"]
    lines += [f"vb{bit} b{bit} 0 {{{value}*vdd}}" for bit, value in enumerate(bits)]
    return "\n".join(lines) + "\n"


def if_loads(suffix=""):
    return "".join(f"cl{cell}{suffix} {p}{suffix} {n}{suffix} {{cif}}\nrl{cell}{suffix} {p}{suffix} {n}{suffix} {{rif}}\n"
                   for cell, (p, n) in zip("iq", IF_PAIRS))


# operating point of the receiver

def operating_point(site):
    # DC operating point of the whole receiver with both common-mode loops closed
    # It sets the M1 gate bias that the oscillator block holds, and the bias of every block run.
    text = prelude("model block: receiver operating point", site) + supplies()
    text += f"iiref vdd iref {IREF}\nrs 0 sp {SOURCE_RESISTANCE}\nlb sp rfin {BOND_WIRE}\n"
    text += "xdut vdd 0 rfin ifip ifin ifqp ifqn vtune b0 b1 b2 en iref vcmref kagami_quad\n" + if_loads()
    text += CONTROL + "op\n"
    nets = {"gi": "xdut.xrx.gi", "gq": "xdut.xrx.gq", "bi": "xdut.bi", "bq": "xdut.bq",
            "vcmref": "vcmref", "ifip": "ifip", "ifin": "ifin", "ifqp": "ifqp", "ifqn": "ifqn"}
    text += "".join(echo("op.txt", name, f"v({net})") for name, net in nets.items()) + ".endc\n"
    folder = simulate("operating_point", text, site)
    return read_scalars(os.path.join(folder, "op.txt"), tuple(nets))


# oscillator block transient

def top_instances():
    # Instance lines of the open receiver, by name, with comments and continuations joined
    lines, inside = [], False
    with open(TOP) as handle:
        for raw in handle:
            line = raw.split(";")[0].strip()
            words = line.lower().split()
            if words[:2] == [".subckt", "kagami_quad_open"]:
                inside = True
            elif inside and words[:1] == [".ends"]:
                break
            elif inside and line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            elif inside and line and not line.startswith("*"):
                lines.append(line)
    return {line.split()[0].lower(): line.split() for line in lines}


def instance(instances, name, renames=None):
    # One instance of the open receiver with vss at ground and chosen nets renamed
    if name not in instances:
        raise MeasurementError(f"{TOP}: the open receiver has no instance {name}")
    nets = dict(renames or {}, vss="0")
    return " ".join([instances[name][0]] + [word if "=" in word else nets.get(word.lower(), word)
                                            for word in instances[name][1:]]) + "\n"


def ammeter(meter):
    # Zero-volt source from the sink to its tail, named after the vector that records it
    sink, tail = {name: (sink, tail) for name, sink, tail in AMMETERS}[meter]
    return f"v{meter} {sink} {tail} 0\n"


def oscillator_fixture(op):
    # Core, tanks, loads and bias with M1 held at its operating-point gate bias, no RF and no
    # common-mode amplifiers. Under oscillation the IF common mode then sits a few mV under the
    # running receiver's, a term that the model's document sizes.
    # Every instance is the top's own, so a changed coil or device reaches the block.
    # Zero-volt sources measure the M1 and coupling-tail currents.
    instances = top_instances()
    meters = {meter: (sink, tail) for meter, sink, tail in AMMETERS}
    text = f"iiref vdd iref {IREF}\n" + instance(instances, "xcore")
    text += instance(instances, "xgmi", {"taili": meters["ami"][0]})
    text += instance(instances, "xgmq", {"tailq": meters["amq"][0]})
    text += instance(instances, "xls")
    text += ammeter("ami") + ammeter("amq")
    text += (f"vgi gi 0 {op['gi']:.6f}\nvgq gq 0 {op['gq']:.6f}\nvbi bi 0 {op['bi']:.6f}\nvbq bq 0 {op['bq']:.6f}\n")
    text += "".join(instance(instances, name) for name in
                    ("xlip", "xlin", "xlqp", "xlqn", "xtanki", "xtankq", "xloadi", "xloadq"))
    text += instance(instances, "xbias", {"ctaili": meters["aci"][0], "ctailq": meters["acq"][0]})
    text += ammeter("aci") + ammeter("acq")
    text += "".join(instance(instances, name) for name in ("cwfip", "cwfin", "cwfqp", "cwfqn"))
    return text + if_loads() + \
        f"ikick tip tin pwl(0 0 0.1n {KICK} 0.2n 0)\nikickq tqp tqn pwl(0 0 0.1n {KICK} 0.2n 0)\n"


def code_search(site, op):
    # Step the oscillator block through every bank code and pick the one nearest 2.442 GHz
    text = prelude("model block: oscillator through every bank code", site)
    text += "vvdd vdd 0 {vdd}\n" f"vcm vcmref 0 {{vdd-{VCM_DROP}}}\nven en 0 {{vdd}}\nvtn vtune 0 {VTUNE}\n"
    for bit in range(3):
        width = SEARCH_HOLD * 2 ** bit
        text += (f"vb{bit} b{bit} 0 pulse(0 {{vdd}} {width:.6g} 0.1n 0.1n {width - 0.1e-9:.6g} "
                 f"{2 * width:.6g})\n")
    text += oscillator_fixture(op)
    text += CONTROL + f"tran 5p {CODES * SEARCH_HOLD:.6g}\n"
    text += "let vlo = v(tip) - v(tin)\nwrdata search.dat vlo\n.endc\n"
    folder = simulate("code_search", text, site)
    wave = read_wave(os.path.join(folder, "search.dat"), ("time", "vlo"))
    check_span(wave, folder, CODES * SEARCH_HOLD)
    frequencies = []
    for code in range(CODES):
        start = code * SEARCH_HOLD + SEARCH_READ
        crossings = spectra.rising_crossings(wave["time"], wave["vlo"], start, (code + 1) * SEARCH_HOLD)
        if len(crossings) < SEARCH_CYCLES + 1:
            raise MeasurementError(f"{folder}: code {code} shows {len(crossings)} LO crossings, "
                                   f"{SEARCH_CYCLES + 1} needed")
        frequencies.append(SEARCH_CYCLES / (crossings[SEARCH_CYCLES] - crossings[0]))
    return choose_code(frequencies), frequencies


def choose_code(frequencies):
    if len(frequencies) != CODES or not all(f > 0 for f in frequencies):
        raise MeasurementError(f"code search gave {len(frequencies)} frequencies, expected {CODES} positive ones")
    return int(np.argmin(np.abs(np.asarray(frequencies) - SEARCH_TARGET)))


def code_margin(frequencies, code, target=SEARCH_TARGET):
    # Shift in MHz of every reading, or of the target, before another code lies nearer the target
    # A common shift m changes the distances of two codes on either side of the target by 2 m
    # against each other, so the margin is half the lead of the chosen code over the next.
    distances = np.abs(np.asarray(frequencies, dtype=float) - target)
    others = np.delete(distances, code)
    if len(distances) != CODES or not 0 <= code < CODES or np.any(others < distances[code]):
        raise MeasurementError(f"code {code} is not the one nearest {target / 1e6:.2f} MHz")
    return float(np.min(others - distances[code]) / 2 / 1e6)


def oscillator_record(site, op, code=CODE, stop=OSCILLATOR_STOP):
    # Start the oscillator block and return its record
    text = prelude("model block: oscillator transient", site) + supplies(code) + oscillator_fixture(op)
    folder = simulate("oscillator", text + oscillator_control(stop), site)
    return read_oscillator(folder, stop)


OSCILLATOR_NETS = HELD + ("ifip", "ifin", "ifqp", "ifqn")


def oscillator_control(stop):
    meters = tuple(meter for meter, _, _ in AMMETERS)
    text = CONTROL + f"tran 5p {stop:.6g}\n"
    text += "".join(f"let {net} = v({'xcore.' + net if net in GATES else net})\n" for net in OSCILLATOR_NETS)
    text += "".join(f"let {meter} = i(v{meter})\n" for meter in meters)
    return text + f"wrdata oscillator.dat {' '.join(OSCILLATOR_NETS + meters)}\n.endc\n"


def read_oscillator(folder, stop):
    path = os.path.join(folder, "oscillator.dat")
    wave = read_wave(path, ("time",) + OSCILLATOR_NETS + tuple(meter for meter, _, _ in AMMETERS))
    check_span(wave, folder, stop)
    return wave, path


def oscillator(site, op, code=CODE):
    # Frozen states, means and currents from the last periods of the oscillator block
    wave, path = oscillator_record(site, op, code)
    return dict(oscillator_states(wave, path), code=code)


def state_moments(stop, period):
    # Middle of each state's interval in the last LO period before stop
    return stop - period + (np.arange(STATES) + 0.5) * period / STATES


def tail_currents(means):
    # Current that M1 and the coupling-tail sink draw from each tail
    # Each ammeter runs from the sink to the tail, so it reads that current as negative.
    return {tail: -means[meter] for meter, _, tail in AMMETERS}


def oscillator_states(wave, label):
    time = wave["time"]
    stop = time[-1]
    tank_i, tank_q = rx.tanks(wave)
    f_lo = spectra.crossing_frequency(time, tank_i, stop - 10e-9, stop)
    period = 1 / f_lo
    start = stop - LO_PERIODS * period
    half = stop - LO_PERIODS / 2 * period
    for name, tank in (("I", tank_i), ("Q", tank_q)):
        late = spectra.amplitude(time, tank, half, stop)
        early = spectra.amplitude(time, tank, start, half)
        if late < rx.SWING_LIMIT:
            raise MeasurementError(f"{label}: {name} tank swings {late * 1e3:.1f} mV, nothing oscillates")
        if abs(late - early) > SETTLE_CHECK * late:
            raise MeasurementError(f"{label}: {name} tank amplitude moves from {early * 1e3:.2f} to "
                                   f"{late * 1e3:.2f} mV over the read window, more than the "
                                   f"{SETTLE_CHECK * 100:.1f} percent of a settled block")
    f_q = spectra.crossing_frequency(time, tank_q, start, stop)
    f_i = spectra.crossing_frequency(time, tank_i, start, stop)
    if abs(f_q - f_i) > rx.LOCK_SPREAD * f_i:
        raise MeasurementError(f"{label}: I tank at {f_i / 1e6:.3f} MHz, Q at {f_q / 1e6:.3f} MHz, not locked")
    phase = spectra.crossing_phase(time, tank_i, tank_q, start, stop)
    if not -180 < phase < 0:
        raise MeasurementError(f"{label}: LO phase of Q against I is {phase:+.2f} deg, wrong sense")

    nets = [name for name in wave if name != "time"]
    means = {net: spectra.mean(time, wave[net], start, stop) for net in nets}
    states = [{net: float(np.interp(moment, time, wave[net])) for net in HELD}
              for moment in state_moments(stop, period)]
    lags = []
    for gate, drive in (("kia", "tqp"), ("kib", "tqn"), ("kqa", "tin"), ("kqb", "tip")):
        ratio = spectra.phasor(time, wave[gate] - means[gate], f_i, start, stop) / \
            spectra.phasor(time, wave[drive] - means[drive], f_i, start, stop)
        lags.append(-np.angle(ratio))
    swing = min(spectra.amplitude(time, tank_i, start, stop), spectra.amplitude(time, tank_q, start, stop))
    return {"f_lo": f_i, "phase": phase, "means": means, "states": states, "swing": swing,
            "coupling_lag": float(np.mean(lags)),
            "currents": tail_currents(means)}


# the open receiver with chosen nets held

def receiver_instance(op, suffix="", rf_ac=False, held=None, choked=False, gm_off=False):
    # One open-loop receiver with its M1 gate bias held at the operating point and chosen nets forced
    name = f"xdut{suffix}"
    lines = [
        f"iiref{suffix} vdd iref{suffix} {IREF}",
        f"vs{suffix} s0{suffix} 0 dc 0" + (" ac 1" if rf_ac else ""),
        f"rs{suffix} s0{suffix} sp{suffix} {SOURCE_RESISTANCE}",
        f"lb{suffix} sp{suffix} rfin{suffix} {BOND_WIRE}",
        f"{name} vdd 0 rfin{suffix} ifip{suffix} ifin{suffix} ifqp{suffix} ifqn{suffix} vtune b0 b1 b2 "
        f"en iref{suffix} vcmref bi{suffix} outi{suffix} bq{suffix} outq{suffix} kagami_quad_open",
        f"vbi{suffix} bi{suffix} 0 {op['bi']:.6f}",
        f"vbq{suffix} bq{suffix} 0 {op['bq']:.6f}",
        f"routi{suffix} outi{suffix} 0 1g",
        f"routq{suffix} outq{suffix} 0 1g",
    ]
    text = "\n".join(lines) + "\n" + if_loads(suffix)
    for net, value in (held or {}).items():
        node = f"{name}.xcore.{net}" if net in GATES else f"{name}.{net}"
        if choked and net in GATES:
            # hold the gate's DC only; at the frequency read it follows its own network
            text += f"vf{net}{suffix} x{net}{suffix} 0 dc {value:.6f}\nlc{net}{suffix} {node} x{net}{suffix} 1\n"
        else:
            text += f"vf{net}{suffix} {node} 0 dc {value:.6f}\n"
    if gm_off:
        text += f"vfgi{suffix} {name}.gi 0 dc 0\nvfgq{suffix} {name}.gq 0 dc 0\n"
    return text


def cell_of(net):
    return "I" if net in CELL_NETS["I"] else "Q"


def state_alters(state, nets=HELD):
    return "".join(f"alter @vf{net}[dc] = {state[net]:.6f}\n" for net in nets)


def off_state(oscillator_run):
    # The reference of the time-variant part: every switching gate low, the rest at its mean
    state = {net: oscillator_run["means"][net] for net in HELD}
    state.update({gate: 0.0 for gate in GATES})
    return state


# admittances of the held nodes

def current_columns(nets=HELD):
    text = ""
    names = []
    for net in nets:
        # the current that the holding source drives into the network
        text += f"let yr_{net} = -real(i(vf{net}))\nlet yi_{net} = -imag(i(vf{net}))\n"
        names += [f"yr_{net}", f"yi_{net}"]
    return text, names


def admittances(site, op, oscillator_run):
    # Time-variant part of the held-net admittance matrix at each frozen state, at f_LO
    # No switching device joins the two cells' nets, so each AC run drives one net of each cell
    # and each cell's rows read their own net's column. The shared M1 source joins the two tails,
    # which are driven alone. The op before each AC run skips its first Newton attempt, which
    # always fell back to gmin stepping here; the solution is the same.
    f_a = oscillator_run["f_lo"]
    states = oscillator_run["states"] + [off_state(oscillator_run)]
    text = prelude("model block: frozen switching states, admittance matrices", site)
    text += supplies(oscillator_run["code"])
    text += receiver_instance(op, held=states[0])
    folder = simulate("states", text + state_control(states, f_a), site)
    return {"f": f_a, "time_variant": read_time_variant(folder, len(states))}


def state_control(states, f_a):
    # One AC run at f_a for each state and excitation, appended to states.dat
    columns, names = current_columns()
    text = CONTROL.replace("set wr_vecnames\n", "") + "set appendwrite\noption noopiter\n"
    for state in states:
        text += state_alters(state)
        for group in EXCITATIONS:
            text += "".join(f"alter @vf{net}[acmag] = {1 if net in group else 0}\n" for net in HELD)
            text += f"ac lin 1 {f_a:.9g} {f_a:.9g}\n" + columns + f"wrdata states.dat {' '.join(names)}\n"
            text += "destroy all\n"
    return text + ".endc\n"


def read_time_variant(folder, count):
    path = os.path.join(folder, "states.dat")
    return time_variant_matrices(state_currents(read_rows(path, 1 + 2 * len(HELD)), count, path))


def state_currents(data, count, label):
    # Complex current into every held net for each state and excitation, from the rows of states.dat
    if data.shape[0] != count * len(EXCITATIONS):
        raise MeasurementError(f"{label}: {data.shape[0]} rows, expected {count * len(EXCITATIONS)}")
    return (data[:, 1::2] + 1j * data[:, 2::2]).reshape(count, len(EXCITATIONS), len(HELD))


def time_variant_matrices(currents):
    # Each state's admittance matrix less the off state's (the last), row the net that takes the
    # current and column the driven net
    count = len(HELD)
    difference = currents[:-1] - currents[-1][None]
    matrices = np.zeros((len(currents) - 1, count, count), dtype=complex)
    for run, group in enumerate(EXCITATIONS):
        for net in group:
            rows = [HELD.index(other) for other in (CELL_NETS[cell_of(net)] if len(group) > 1 else HELD)]
            matrices[:, rows, HELD.index(net)] = difference[:, run, rows]
    return matrices


def linear_sweep(site, op, oscillator_run, highest):
    # Off-state admittances of the held nodes and the IF transfers, and the RF source's currents,
    # over every sideband from 100 kHz to above the highest one
    stop = (highest + 2) * oscillator_run["f_lo"]
    text = prelude("model block: time-invariant network of the held nodes", site)
    text += supplies(oscillator_run["code"])
    text += receiver_instance(op, held=off_state(oscillator_run), rf_ac=True)
    folder = simulate("sweep", text + sweep_control(stop), site)
    return read_sweep(folder)


def sweep_columns():
    columns, names = current_columns()
    for cell, (positive_net, negative_net) in zip("iq", IF_PAIRS):
        columns += f"let vr_{cell} = real(v({positive_net}) - v({negative_net}))\n" \
                   f"let vi_{cell} = imag(v({positive_net}) - v({negative_net}))\n"
        names += [f"vr_{cell}", f"vi_{cell}"]
    return columns, names


def sweep_control(stop):
    # One swept AC run for each held net and for the RF source, each to its own file
    columns, names = sweep_columns()
    text = CONTROL + "option noopiter\n"
    for excited in HELD + ("rf",):
        text += "".join(f"alter @vf{net}[acmag] = {1 if net == excited else 0}\n" for net in HELD)
        text += f"alter @vs[acmag] = {1 if excited == 'rf' else 0}\n"
        text += f"ac dec {SWEEP_POINTS_PER_DECADE} {SWEEP_LOW:.6g} {stop:.6g}\n" + columns
        text += f"wrdata sweep_{excited}.dat {' '.join(names)}\ndestroy all\n"
    return text + ".endc\n"


def read_sweep(folder):
    names = ("frequency",) + tuple(sweep_columns()[1])
    waves = {excited: read_wave(os.path.join(folder, f"sweep_{excited}.dat"), names, "frequency")
             for excited in HELD + ("rf",)}
    return sweep_network(waves, folder)


def sweep_network(waves, label):
    # Admittance matrices, RF currents and IF transfers from one sweep for each excitation
    count = len(HELD)
    frequency = None
    currents, transfers = [], []
    for excited in HELD + ("rf",):
        wave = waves[excited]
        if frequency is None:
            frequency = wave["frequency"]
        elif len(wave["frequency"]) != len(frequency) or not np.allclose(wave["frequency"], frequency):
            raise MeasurementError(f"{label}: sweeps disagree in frequency")
        currents.append(np.column_stack([wave[f"yr_{net}"] + 1j * wave[f"yi_{net}"] for net in HELD]))
        transfers.append(np.column_stack([wave[f"vr_{cell}"] + 1j * wave[f"vi_{cell}"] for cell in "iq"]))
    # matrices[f] column j is node j's excitation. The last excitation is the RF source (1 V EMF),
    # whose short-circuit current into each held net is what its holding source takes back.
    matrices = np.stack(currents[:count], axis=2)
    return {"frequency": frequency, "admittance": matrices, "rf": -currents[count],
            "transfer": np.stack(transfers[:count], axis=2), "rf_transfer": transfers[count]}


# transconductor noise

def tail_noise(site, op, oscillator_run):
    # Short-circuit RF current and noise of M1 into its tail, the tail held at its mean, pairs off
    held = {net: oscillator_run["means"][net] for net in TAILS}
    held.update({gate: 0.0 for gate in GATES})
    text = prelude("model block: transconductors into held tails", site)
    text += supplies(oscillator_run["code"])
    text += receiver_instance(op, rf_ac=True, held=held)
    text += "hsense nsense 0 vftaili 1\n" + CONTROL
    f_lo = oscillator_run["f_lo"]
    for order in HARMONICS:
        frequency = order * f_lo
        text += f"noise v(nsense) vs lin 1 {frequency:.9g} {frequency:.9g}\n"
        text += echo("held.txt", f"tail_noise_{order}", "onoise_spectrum") + "setplot const\n"
    text += ".endc\n"
    folder = simulate("tail_noise", text, site)
    values = read_scalars(os.path.join(folder, "held.txt"), tuple(f"tail_noise_{order}" for order in HARMONICS))
    return {order: values[f"tail_noise_{order}"] ** 2 for order in HARMONICS}


SENSE = "hp np 0 vftip 1\nhn nn 0 vftin 1\n"


def noise_over_states(name, text, site, states, source, frequency, nets=HELD):
    # Run a .noise of the differential current into the held tank at each state of a deck
    # The noise analysis finds its own operating point, starting at gmin stepping as the states need.
    text += SENSE + CONTROL + "option noopiter\n"
    for index, state in enumerate(states):
        text += state_alters(state, nets)
        text += f"noise v(np,nn) {source} lin 1 {frequency:.9g} {frequency:.9g}\n"
        text += echo(f"{name}.txt", f"{name}_{index}", "onoise_spectrum") + "setplot const\n"
    text += ".endc\n"
    folder = simulate(name, text, site)
    keys = tuple(f"{name}_{index}" for index in range(len(states)))
    values = read_scalars(os.path.join(folder, f"{name}.txt"), keys)
    return [values[key] ** 2 for key in keys]


def state_noise(site, op, oscillator_run, frequency):
    # IF noise current of the pairs, coupling pairs, their gate-bias resistors and the loads at each
    # state, M1 off, tails fed noiselessly. The gates are choked, as in tank_noise, since the pairs
    # carry a gate's low-frequency voltage to the IF.
    states = oscillator_run["states"]
    held = {net: states[0][net] for net in TANK_NODES + GATES}
    text = prelude("model block: frozen switching states, IF noise", site)
    text += supplies(oscillator_run["code"])
    text += receiver_instance(op, held=held, gm_off=True, choked=True)
    currents = oscillator_run["currents"]
    text += f"iti xdut.taili 0 dc {currents['taili']:.6e} ac 1\nitq xdut.tailq 0 dc {currents['tailq']:.6e}\n"
    return noise_over_states("noise", text, site, states, "iti", frequency, TANK_NODES + GATES)


def tank_noise(site, op, oscillator_run, offset):
    # Noise current across cell I's held tank at f_LO + offset at each state, and with the pairs off
    # M1 runs at its held gate bias, so its noise and the source's reach the tank through the
    # pair as the state splits the tail. The gates are held at DC through 1 H chokes, so that
    # the noise of their bias resistors reaches the pair and the tank as it does when running.
    frequency = oscillator_run["f_lo"] + offset
    states = oscillator_run["states"]
    nets = TANK_NODES + GATES
    text = prelude("model block: frozen switching states, noise across the tank", site)
    text += supplies(oscillator_run["code"])
    text += receiver_instance(op, held={net: states[0][net] for net in nets}, rf_ac=True, choked=True)
    running = noise_over_states("tank_noise", text, site, states, "vs", frequency, nets)

    means = oscillator_run["means"]
    held = {net: means[net] for net in nets}
    held.update({net: site["vdd"] for net in TAILS})
    text = prelude("model block: noise across the tank, pairs off", site)
    text += supplies(oscillator_run["code"])
    text += receiver_instance(op, held=held, rf_ac=True, choked=True)
    text += SENSE + CONTROL
    text += f"noise v(np,nn) vs lin 1 {frequency:.9g} {frequency:.9g}\n"
    text += echo("tank_noise_off.txt", "tank_noise_off", "onoise_spectrum") + ".endc\n"
    folder = simulate("tank_noise_off", text, site)
    off = read_scalars(os.path.join(folder, "tank_noise_off.txt"), ("tank_noise_off",))

    # The tank's differential current is half of i(tip) - i(tin).
    return [density / 4 for density in running], off["tank_noise_off"] ** 2 / 4


# tank

def tank(site, op, oscillator_run, low, high, points=TANK_POINTS, name="tank"):
    # Differential impedance of cell I's tank with the core's tails lifted to vdd (pairs off, gates free)
    text = prelude("model block: tank", site)
    text += supplies(oscillator_run["code"])
    text += receiver_instance(op, held={net: site["vdd"] for net in TAILS})
    text += "itank xdut.tin xdut.tip dc 0 ac 1\n" + CONTROL
    text += f"ac lin {points} {low:.9g} {high:.9g}\n"
    text += "let zr = real(v(xdut.tip) - v(xdut.tin))\nlet zi = imag(v(xdut.tip) - v(xdut.tin))\n"
    text += "wrdata tank.dat zr zi\n.endc\n"
    folder = simulate(name, text, site)
    return read_wave(os.path.join(folder, "tank.dat"), ("frequency", "zr", "zi"), "frequency")


def mismatch_header(site):
    # The corner's header with the kit's mismatch sections for MOS, MIM and resistors
    with open(site["header"]) as handle:
        text = handle.read()
    changed, count = re.subn(r"(?m)^(\.lib\s+\S*corner(?:MOSlv|CAP|RES)\.lib\s+)(\w+)\s*$",
                             r"\1\2_mismatch", text)
    if count != 3:
        raise MeasurementError(f"{site['header']}: found {count} of the three model sections to draw")
    path = os.path.join(site["folder"], "mismatch_header.spice")
    with open(path, "w") as handle:
        handle.write(changed)
    return path


def mismatch(site, op, oscillator_run, low, high):
    # Tank impedance of both cells in each of 20 receivers, every device drawn once
    text = prelude("model block: tank mismatch", site, mismatch_header(site))
    text += supplies(oscillator_run["code"])
    for sample in range(SAMPLES):
        suffix = f"_{sample}"
        text += receiver_instance(op, suffix, held={net: site["vdd"] for net in TAILS})
        text += f"iti{suffix} xdut{suffix}.tin xdut{suffix}.tip dc 0 ac 1\n"
        text += f"itq{suffix} xdut{suffix}.tqn xdut{suffix}.tqp dc 0 ac 1\n"
    text += CONTROL + "option noopiter\n" + f"ac lin {MISMATCH_POINTS} {low:.9g} {high:.9g}\n"
    columns = []
    for sample in range(SAMPLES):
        for cell, (positive_net, negative_net) in (("i", ("tip", "tin")), ("q", ("tqp", "tqn"))):
            difference = f"(v(xdut_{sample}.{positive_net}) - v(xdut_{sample}.{negative_net}))"
            text += f"let {cell}r{sample} = real{difference}\nlet {cell}i{sample} = imag{difference}\n"
            columns += [f"{cell}r{sample}", f"{cell}i{sample}"]
    text += f"wrdata tanks.dat {' '.join(columns)}\n.endc\n"
    folder = simulate("mismatch", text, site)
    sweep = read_wave(os.path.join(folder, "tanks.dat"), ("frequency",) + tuple(columns), "frequency")
    return [{cell: (sweep["frequency"], sweep[f"{cell}r{sample}"], sweep[f"{cell}i{sample}"]) for cell in "iq"}
            for sample in range(SAMPLES)]


# the one whole-receiver transient, for the comparison

def comparison(site, f_lo, code):
    # The receiver at the model's code with a -50 dBm tone 20 MHz above the oscillator block's LO
    f_rf = f_lo + COMPARISON_IF
    stop = comparison_stop()
    bits = [(code >> bit) & 1 for bit in range(3)]
    text = prelude("model comparison: whole receiver with an RF tone", site)
    text += "vvdd vdd 0 {vdd}\n" f"iiref vdd iref {IREF}\n" f"vcm vcmr 0 {{vdd-{VCM_DROP}}}\nrcm vcmr vcmref 50\n"
    text += "ven ens 0 {vdd}\nren ens en 1k\n" f"vtn vts 0 {VTUNE}\nrtn vts vtune 1k\n"
    text += "".join(f"vb{bit} bs{bit} 0 {{{value}*vdd}}\nrb{bit} bs{bit} b{bit} 1k\n" for bit, value in enumerate(bits))
    text += f"vs s0 0 dc 0 sin(0 {COMPARISON_EMF} {f_rf:.9g})\nrs s0 sp {SOURCE_RESISTANCE}\nlb sp rfin {BOND_WIRE}\n"
    text += "xdut vdd 0 rfin ifip ifin ifqp ifqn vtune b0 b1 b2 en iref vcmref kagami_quad\n" + if_loads()
    text += f"ikick xdut.xrx.tip xdut.xrx.tin pwl(0 0 0.1n {KICK} 0.2n 0)\n"
    text += f"ikickq xdut.xrx.tqp xdut.xrx.tqn pwl(0 0 0.1n {KICK} 0.2n 0)\n"
    text += CONTROL + f"tran 5p {stop:.6g}\n"
    text += "".join(f"let {net} = v(xdut.xrx.{net})\n" for net in TANK_NODES + ("taili", "tailq", "src"))
    text += "let idd = -i(vvdd)\n"
    text += "wrdata comparison.dat tip tin tqp tqn ifip ifin ifqp ifqn taili tailq src idd\n.endc\n"
    folder = simulate("comparison", text, site)
    wave = read_wave(os.path.join(folder, "comparison.dat"), rx.WAVE)
    check_span(wave, folder, stop)
    rx.check_operating_point(wave, folder)
    return comparison_reading(wave, f_lo, f_rf)


def comparison_stop():
    return COMPARISON_SETTLE + 2 / (COMPARISON_IF - COMPARISON_LO_ABOVE)


def comparison_reading(wave, f_lo, f_rf):
    # The transistors' gain over the last two IF periods, refused when they reach into the settle
    time = wave["time"]
    f_receiver = spectra.crossing_frequency(time, rx.tanks(wave)[0], time[-1] - rx.SETTLE, time[-1])
    limit = (f"the receiver's LO at {f_receiver / 1e6:.3f} MHz sits {(f_receiver - f_lo) / 1e6:+.3f} MHz "
             f"from the oscillator block's, and the comparison record holds two IF periods after its "
             f"{COMPARISON_SETTLE * 1e9:.0f} ns settle for at most {COMPARISON_LO_ABOVE / 1e6:+.1f} MHz")
    if f_receiver - f_lo > COMPARISON_LO_ABOVE:
        raise MeasurementError(f"model comparison: {limit}")
    reading = rx.conversion(wave, f_rf, COMPARISON_EMF / 2, "model comparison")
    if reading["start"] < COMPARISON_SETTLE * (1 - 1e-6):
        raise MeasurementError(f"model comparison: window starts at {reading['start'] * 1e9:.2f} ns; {limit}")
    return dict(reading, lo_offset=reading["f_lo"] - f_lo)
