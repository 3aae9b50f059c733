# LTV model bench
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from kagami import ltv, rx, spectra
from kagami.records import MeasurementError, check_span, progress, read_scalars, read_wave, run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "cells", "kagami_quad.sp")
RX_DECK = os.path.join(ROOT, "benches", "rx.sp")

STATES = 16
CURVE_POINTS = 41
HARMONICS = (1, 3, 5)
F_SPEC_IF = 1e6
LO_PERIODS = 20
OFFSET = 1e6
PASSIVE_BAND = (0.8, 1.25)
SAMPLES = 20
SWEEP_POINTS = 401
SWEEP_SPAN = 0.1

INJECTION = (20e6, 40e6)
INJECTION_CURRENT = 20e-6
INJECTION_STOP = 360e-9
INJECTION_WINDOW = 200e-9
TAIL_OFFSET = 30e6
TAIL_CURRENT = 10e-6

# the rx bench's sources, which the block runs repeat
SOURCE_RESISTANCE = 50.0
BOND_WIRE = 1.5e-9
VCM_DROP = 0.19
VTUNE = 0.6
IREF = 50e-6

CELLS = {"I": ("tip", "tin", "taili", "ctaili"), "Q": ("tqp", "tqn", "tailq", "ctailq")}
GATES = ("gia", "gib", "gqa", "gqb", "kia", "kib", "kqa", "kqb")
TANK_NODES = ("tip", "tin", "tqp", "tqn")
TAILS = ("taili", "tailq", "ctaili", "ctailq")
BIAS = ("bi", "bq")
SENSE = "hp np 0 vftip 1\nhn nn 0 vftin 1\n"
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
    # Start from an empty folder, since the decks append to their records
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


# receiver transient

def rx_body():
    # The rx deck after its one include of the receiver top, without its .end
    with open(RX_DECK) as handle:
        lines = handle.read().split("\n")
    include = [index for index, line in enumerate(lines) if line.lower().startswith(".include")]
    if len(include) != 1:
        raise MeasurementError(f"{RX_DECK}: expected one .include line, found {len(include)}")
    return re.sub(r"(?m)^\.end\s*$", "", "\n".join(lines[include[0] + 1:]))


def receiver(site):
    body = rx_body()
    folder = simulate("receiver", prelude("model receiver run", site) + body, site)

    scalars = read_scalars(os.path.join(folder, "rx_main.txt"),
                           ("f_rf", "v_avail", "vdd", "p_ref_w", "code", "t_stop"))
    wave = read_wave(os.path.join(folder, "rx_main.dat"), rx.WAVE)
    check_span(wave, folder, scalars["t_stop"])
    rx.check_operating_point(wave, folder)
    result = rx.conversion(wave, scalars["f_rf"], scalars["v_avail"], "model receiver")
    stress = read_wave(os.path.join(folder, rx.STRESS_FILE), ("time",) + tuple(rx.stress_nodes()))
    check_span(stress, folder, scalars["t_stop"])
    return scalars, result, stress


def injection_run(site, scalars, f_lo):
    # Commutation and IF impedance of the running receiver, in one run at the chosen code with
    # no RF at the input. An RF current 30 MHz above the LO into both tails, in phase as M1
    # delivers it, gives the commutated IF; IF currents at 20 and 40 MHz into each cell's pins,
    # Q leading I by 90 degrees as the commutated IF does, give the impedance that the
    # commutated current meets, with the coupling pairs carrying each cell's IF into the other.
    # The tones sit two bins apart in the last 200 ns, so each is read without the others.
    body = rx_body()
    sources = body[:body.index(".control")]
    bits = [(int(scalars["code"]) >> bit) & 1 for bit in range(3)]
    sources, count = re.subn(r"(?m)^\.param srch=1 rfon=0 b0m=0 b1m=0 b2m=0",
                             f".param srch=0 rfon=0 b0m={bits[0]} b1m={bits[1]} b2m={bits[2]}", sources)
    if count != 1:
        raise MeasurementError(f"{RX_DECK}: bank and RF parameters not found")
    deck = prelude("model receiver run with tail and IF injection", site) + sources
    f_tail = f_lo + TAIL_OFFSET
    for tail in ("taili", "tailq"):
        deck += f"ir{tail} 0 xdut.xrx.{tail} dc 0 sin(0 {TAIL_CURRENT} {f_tail:.9g} 0 0 0)\n"
    for cell, (positive_net, negative_net), phase in (("i", ("ifip", "ifin"), 0),
                                                      ("q", ("ifqp", "ifqn"), 90)):
        for frequency in INJECTION:
            deck += f"ij{cell}{int(frequency / 1e6)} {negative_net} {positive_net} dc 0 " \
                    f"sin(0 {INJECTION_CURRENT} {frequency:.9g} 0 0 {phase})\n"
    deck += CONTROL + f"tran 5p {INJECTION_STOP:.9g}\n"
    deck += "".join(f"let {net} = v(xdut.xrx.{net})\n" for net in TANK_NODES)
    deck += "wrdata injection.dat ifip ifin ifqp ifqn tip tin tqp tqn\n.endc\n"
    folder = simulate("injection", deck, site)
    wave = read_wave(os.path.join(folder, "injection.dat"),
                     ("time", "ifip", "ifin", "ifqp", "ifqn", "tip", "tin", "tqp", "tqn"))
    check_span(wave, folder, INJECTION_STOP)
    time = wave["time"]
    stop = time[-1]
    begin = stop - INJECTION_WINDOW
    for tank in (wave["tip"] - wave["tin"], wave["tqp"] - wave["tqn"]):
        if spectra.amplitude(time, tank, begin, stop) < rx.SWING_LIMIT:
            raise MeasurementError("injection run: a tank does not oscillate")
    f_run = spectra.crossing_frequency(time, wave["tip"] - wave["tin"], begin, stop)
    f_mixed = f_tail - f_run
    cycles = round(f_mixed * INJECTION_WINDOW)
    if abs(f_mixed - TAIL_OFFSET) > 0.1 * TAIL_OFFSET or cycles < 2:
        raise MeasurementError(f"injection run: tail tone mixes to {f_mixed / 1e6:.3f} MHz, "
                               f"not near {TAIL_OFFSET / 1e6:.0f} MHz")
    results = {}
    for cell, (positive_net, negative_net), phase in (("I", ("ifip", "ifin"), 0),
                                                      ("Q", ("ifqp", "ifqn"), 90)):
        output = wave[positive_net] - wave[negative_net]
        drive = -1j * INJECTION_CURRENT * np.exp(1j * math.radians(phase))
        impedance = {frequency: spectra.phasor(time, output, frequency, begin, stop) / drive / 2
                     for frequency in INJECTION}
        mixed = spectra.phasor(time, output, f_mixed, stop - cycles / f_mixed, stop)
        results[cell] = {"impedance": impedance, "transimpedance": abs(mixed) / TAIL_CURRENT,
                         "f_mixed": f_mixed}
    progress(f"model: injection run LO {f_run / 1e6:.3f} MHz, tail tone at {f_mixed / 1e6:.3f} MHz IF")
    return results


def operating_point(stress, result):
    # Means over whole LO periods, the coupling lag, the tank swing, and the core's nets at N states
    f_lo = result["f_lo"]
    period = 1 / f_lo
    stop = result["stop"]
    start = stop - LO_PERIODS * period
    time = stress["time"]

    def net(name):
        if name in BIAS:
            return stress[f"xdut.{name}"]
        if name in GATES:
            return stress[f"xdut.xrx.xcore.{name}"]
        return stress[f"xdut.xrx.{name}"]

    means = {name: spectra.mean(time, net(name), start, stop)
             for name in GATES + TANK_NODES + TAILS + BIAS + ("vgp",)}
    moments = stop - period + (np.arange(STATES) + 0.5) * period / STATES
    states = [{name: float(np.interp(moment, time, net(name))) for name in GATES + TANK_NODES}
              for moment in moments]
    lags = []
    for gate, drive in (("kia", "tqp"), ("kib", "tqn"), ("kqa", "tin"), ("kqb", "tip")):
        ratio = spectra.phasor(time, net(gate) - means[gate], f_lo, start, stop) / \
            spectra.phasor(time, net(drive) - means[drive], f_lo, start, stop)
        lags.append(-np.angle(ratio))
    swing = spectra.amplitude(time, net("tip") - net("tin"), start, stop)
    swing_q = spectra.amplitude(time, net("tqp") - net("tqn"), start, stop)
    return {"means": means, "states": states, "coupling_lag": float(np.mean(lags)),
            "swing": min(swing, swing_q)}


# block fixtures

def supplies(site, code):
    bits = [(int(code) >> bit) & 1 for bit in range(3)]
    lines = [
        "vvdd vdd 0 {vdd}",
        f"vcm vcmref 0 {{vdd-{VCM_DROP}}}",
        "ven en 0 {vdd}",
        f"vtn vtune 0 {VTUNE}",
    ]
    lines += [f"vb{bit} b{bit} 0 {{{value}*vdd}}" for bit, value in enumerate(bits)]
    return "\n".join(lines) + "\n"


def receiver_instance(point, suffix="", rf_ac=False, gates=None, tanks=None, tails=None, gm_off=False,
                      choked=False):
    # One open-loop receiver with its M1 gate bias held at the running value and chosen nets forced
    name = f"xdut{suffix}"
    lines = [
        f"iiref{suffix} vdd iref{suffix} {IREF}",
        f"vs{suffix} s0{suffix} 0 dc 0" + (" ac 1" if rf_ac else ""),
        f"rs{suffix} s0{suffix} sp{suffix} {SOURCE_RESISTANCE}",
        f"lb{suffix} sp{suffix} rfin{suffix} {BOND_WIRE}",
        f"{name} vdd 0 rfin{suffix} ifip{suffix} ifin{suffix} ifqp{suffix} ifqn{suffix} vtune b0 b1 b2 "
        f"en iref{suffix} vcmref bi{suffix} outi{suffix} bq{suffix} outq{suffix} kagami_quad_open",
        f"vbi{suffix} bi{suffix} 0 {point['means']['bi']:.6f}",
        f"vbq{suffix} bq{suffix} 0 {point['means']['bq']:.6f}",
        f"routi{suffix} outi{suffix} 0 1g",
        f"routq{suffix} outq{suffix} 0 1g",
        f"cli{suffix} ifip{suffix} ifin{suffix} {{cif}}",
        f"rli{suffix} ifip{suffix} ifin{suffix} {{rif}}",
        f"clq{suffix} ifqp{suffix} ifqn{suffix} {{cif}}",
        f"rlq{suffix} ifqp{suffix} ifqn{suffix} {{rif}}",
    ]
    for group, prefix in ((gates, f"{name}.xcore."), (tanks, f"{name}."), (tails, f"{name}.")):
        for net, value in (group or {}).items():
            if choked and group is gates:
                # hold the gate's DC only; at the LO it follows its own network
                lines.append(f"vf{net}{suffix} x{net}{suffix} 0 dc {value:.6f}")
                lines.append(f"lc{net}{suffix} {prefix}{net} x{net}{suffix} 1")
            else:
                lines.append(f"vf{net}{suffix} {prefix}{net} 0 dc {value:.6f}")
    if gm_off:
        lines += [f"vfgi{suffix} {name}.gi 0 dc 0", f"vfgq{suffix} {name}.gq 0 dc 0"]
    return "\n".join(lines) + "\n"


def echo(file, name, expression):
    return f"let value = {expression}\necho \"{name} = $&value\" >> {file}\n"


def echo_complex(file, name, expression, index):
    return echo(file, f"{name}_re_{index}", f"real{expression}") + \
        echo(file, f"{name}_im_{index}", f"imag{expression}")


# transconductor block

def gm_block(site, point, scalars, f_lo, loading):
    # M1 of each cell into its tail, pair and coupling gates low
    # The first run holds the tail at its running voltage, for the tail noise and the tail's own
    # shunt admittance (M1's drain, the off pair, the wiring). The second hangs on each tail,
    # through a 1 H choke, the branch that makes up the mean tail impedance of the switching
    # states, so that M1 sees the RF voltage it sees in the cell (Miller feedback through
    # its gate-drain capacitance); its drain current is the branch's plus the shunt's.
    couplers = {net: point["means"][net] for net in ("ctaili", "ctailq")}
    tails = {net: point["means"][net] for net in TAILS}
    text = prelude("model block: transconductors into held tails", site)
    text += supplies(site, scalars["code"])
    text += receiver_instance(point, rf_ac=True, gates={gate: 0.0 for gate in GATES}, tails=tails)
    text += "hsense nsense 0 vftaili 1\n" + CONTROL + "op\n"
    text += "".join(echo("held.txt", f"i_{net}", f"abs(i(vf{net}))") for net in TAILS)
    text += f"ac lin 1 {scalars['f_rf']:.9g} {scalars['f_rf']:.9g}\n"
    text += echo("held.txt", "short_i", "abs(i(vftaili))")
    text += "setplot const\nalter @vs[acmag] = 0\nalter @vftaili[acmag] = 1\nalter @vftailq[acmag] = 1\n"
    text += f"ac lin 1 {scalars['f_rf']:.9g} {scalars['f_rf']:.9g}\n"
    for cell, (_, _, tail, _) in CELLS.items():
        text += echo("held.txt", f"shunt_{cell.lower()}_re", f"-real(i(vf{tail}))")
        text += echo("held.txt", f"shunt_{cell.lower()}_im", f"-imag(i(vf{tail}))")
    text += "setplot const\nalter @vftaili[acmag] = 0\nalter @vftailq[acmag] = 0\nalter @vs[acmag] = 1\n"
    for order in HARMONICS:
        frequency = order * f_lo
        text += f"noise v(nsense) vs lin 1 {frequency:.9g} {frequency:.9g}\n"
        text += echo("held.txt", f"tail_noise_{order}", "onoise_spectrum")
        text += "setplot const\n"
    text += ".endc\n"
    folder = simulate("gm_held", text, site)
    names = tuple(f"i_{net}" for net in TAILS) + ("short_i",) + \
        tuple(f"shunt_{cell}_{part}" for cell in "iq" for part in ("re", "im")) + \
        tuple(f"tail_noise_{order}" for order in HARMONICS)
    held = read_scalars(os.path.join(folder, "held.txt"), names)

    text = prelude("model block: transconductors into the mean tail impedance", site)
    text += supplies(site, scalars["code"])
    text += receiver_instance(point, rf_ac=True, gates={gate: 0.0 for gate in GATES}, tails=couplers)
    for cell, (_, _, tail, _) in CELLS.items():
        shunt = complex(held[f"shunt_{cell.lower()}_re"], held[f"shunt_{cell.lower()}_im"])
        branch = 1 / (1 / loading[cell]["tail_impedance"] - shunt)
        if branch.real <= 0:
            raise MeasurementError(f"cell {cell}: tail branch {branch:.3g} ohm has no loss")
        text += f"vf{tail} x{tail} 0 dc {point['means'][tail]:.6f}\n"
        text += f"lf{tail} xdut.{tail} x{tail} 1\n"
        text += f"rt{tail} xdut.{tail} y{tail} {branch.real:.6g}\nvr{tail} y{tail} z{tail} 0\n"
        if branch.imag < 0:
            text += f"ct{tail} z{tail} 0 {-1 / (2 * math.pi * scalars['f_rf'] * branch.imag):.6g}\n"
        else:
            inductance = branch.imag / (2 * math.pi * scalars["f_rf"])
            text += f"lt{tail} z{tail} w{tail} {inductance:.6g}\ncb{tail} w{tail} 0 1\n"
    text += CONTROL + "op\n"
    text += f"ac lin 1 {scalars['f_rf']:.9g} {scalars['f_rf']:.9g}\n"
    for cell, (_, _, tail, _) in CELLS.items():
        text += echo("loaded.txt", f"branch_{cell.lower()}_re", f"real(i(vr{tail}))")
        text += echo("loaded.txt", f"branch_{cell.lower()}_im", f"imag(i(vr{tail}))")
        text += echo("loaded.txt", f"tail_{cell.lower()}_re", f"real(v(xdut.{tail}))")
        text += echo("loaded.txt", f"tail_{cell.lower()}_im", f"imag(v(xdut.{tail}))")
    text += ".endc\n"
    folder = simulate("gm_loaded", text, site)
    names = tuple(f"{key}_{cell}_{part}" for key in ("branch", "tail") for cell in "iq" for part in ("re", "im"))
    loaded = read_scalars(os.path.join(folder, "loaded.txt"), names)

    emf_share = 0.5
    transconductance = {}
    for cell in CELLS:
        key = cell.lower()
        shunt = complex(held[f"shunt_{key}_re"], held[f"shunt_{key}_im"])
        drain = complex(loaded[f"branch_{key}_re"], loaded[f"branch_{key}_im"]) + \
            shunt * complex(loaded[f"tail_{key}_re"], loaded[f"tail_{key}_im"])
        transconductance[cell] = abs(drain) / emf_share
    return {
        "transconductance": transconductance,
        "short_circuit": held["short_i"] / emf_share,
        "tail_noise": {order: held[f"tail_noise_{order}"] ** 2 for order in HARMONICS},
        "currents": {net: held[f"i_{net}"] for net in TAILS},
    }


# frozen switching states

def state_alters(state):
    text = ""
    for net in GATES + TANK_NODES:
        text += f"alter @vf{net}[dc] = {state[net]:.6f}\n"
    return text


def states_block(site, point, scalars, f_lo, f_if):
    # Commutated tail current and IF loading of the core at each state, M1 and the tail wiring in place
    # The last state holds every core gate low, the reference for the IF loading.
    text = prelude("model block: frozen switching states, transfer", site)
    text += supplies(site, scalars["code"])
    first = point["states"][0]
    text += receiver_instance(point, gates={net: first[net] for net in GATES},
                              tanks={net: first[net] for net in TANK_NODES})
    text += "iti xdut.taili 0 dc 0 ac 1\nitq xdut.tailq 0 dc 0 ac 1\n"
    text += CONTROL
    off = dict(first, **{gate: 0.0 for gate in GATES})
    for index, state in enumerate(point["states"] + [off]):
        text += state_alters(state) + "op\n"
        text += "alter @iti[acmag] = 1\nalter @itq[acmag] = 1\n"
        text += "".join(f"alter @vf{net}[acmag] = 0\n" for net in TANK_NODES)
        for order in HARMONICS:
            frequency = order * f_lo
            text += f"ac lin 1 {frequency:.9g} {frequency:.9g}\n"
            for cell, (positive_net, negative_net, tail, _) in CELLS.items():
                key = cell.lower()
                text += echo_complex("states.txt", f"g{order}{key}",
                                     f"(i(vf{positive_net}) - i(vf{negative_net}))", index)
                if order == 1:
                    # the injection draws 1 A out of the tail, so the tail's impedance is -v
                    text += echo_complex("states.txt", f"z{key}", f"(-v(xdut.{tail}))", index)
            text += "setplot const\n"

        # half a volt on each drain in antiphase, for the IF admittance
        text += "alter @iti[acmag] = 0\nalter @itq[acmag] = 0\n"
        for positive_net, negative_net, _, _ in CELLS.values():
            text += f"alter @vf{positive_net}[acmag] = 0.5\nalter @vf{positive_net}[acphase] = 0\n"
            text += f"alter @vf{negative_net}[acmag] = 0.5\nalter @vf{negative_net}[acphase] = 180\n"
        text += f"ac lin 1 {f_if:.9g} {f_if:.9g}\n"
        for cell, (positive_net, negative_net, _, _) in CELLS.items():
            text += echo_complex("states.txt", f"y{cell.lower()}",
                                 f"(i(vf{negative_net}) - i(vf{positive_net}))", index)
        text += "setplot const\n"
    text += ".endc\n"
    folder = simulate("states", text, site)
    count = STATES + 1
    names = [f"g{order}{cell.lower()}_{part}_{index}" for order in HARMONICS for cell in CELLS
             for part in ("re", "im") for index in range(count)]
    names += [f"y{cell.lower()}_{part}_{index}" for cell in CELLS for part in ("re", "im")
              for index in range(count)]
    names += [f"z{cell.lower()}_{part}_{index}" for cell in CELLS
              for part in ("re", "im") for index in range(count)]
    values = read_scalars(os.path.join(folder, "states.txt"), names)

    def series(key):
        return [complex(values[f"{key}_re_{index}"], values[f"{key}_im_{index}"]) for index in range(count)]

    transfer = {(order, cell): series(f"g{order}{cell.lower()}")[:STATES]
                for order in HARMONICS for cell in CELLS}
    loading = {}
    for cell in CELLS:
        admittance = series(f"y{cell.lower()}")
        loading[cell] = {"admittance": np.mean(admittance[:STATES]) - admittance[STATES],
                         "tail_impedance": complex(np.mean(series(f"z{cell.lower()}")[:STATES]))}
    return transfer, loading


def noise_over_states(name, text, site, point, source, frequency):
    # Run a .noise of the differential current into the held tank at each state of a deck
    text += SENSE + CONTROL
    for index, state in enumerate(point["states"]):
        text += state_alters(state) + "op\n"
        text += f"noise v(np,nn) {source} lin 1 {frequency:.9g} {frequency:.9g}\n"
        text += echo(f"{name}.txt", f"{name}_{index}", "onoise_spectrum")
        text += "setplot const\n"
    text += ".endc\n"
    folder = simulate(name, text, site)
    keys = tuple(f"{name}_{index}" for index in range(STATES))
    values = read_scalars(os.path.join(folder, f"{name}.txt"), keys)
    return [values[key] ** 2 for key in keys]


def noise_block(site, point, scalars, gm):
    # IF noise of the pair, coupling pair and loads at each state; M1 off and its current ideal
    text = prelude("model block: frozen switching states, IF noise", site)
    text += supplies(site, scalars["code"])
    first = point["states"][0]
    text += receiver_instance(point, gates={net: first[net] for net in GATES},
                              tanks={net: first[net] for net in TANK_NODES}, gm_off=True)
    text += f"iti xdut.taili 0 dc {gm['currents']['taili']:.6e} ac 1\n"
    text += f"itq xdut.tailq 0 dc {gm['currents']['tailq']:.6e}\n"
    return noise_over_states("noise", text, site, point, "iti", F_SPEC_IF)


def tank_noise_block(site, point, scalars, f_lo):
    # Noise current across cell I's held tank at f_LO + 1 MHz, at each state and with the pairs off
    # M1 runs at its held gate bias, so its noise and the source's reach the tank through the
    # pair as the state splits the tail. The gates are held at DC through 1 H chokes, so that
    # the noise of their bias resistors reaches the pair and the tank as it does when running.
    frequency = f_lo + OFFSET
    first = point["states"][0]
    text = prelude("model block: frozen switching states, noise across the tank", site)
    text += supplies(site, scalars["code"])
    text += receiver_instance(point, gates={net: first[net] for net in GATES},
                              tanks={net: first[net] for net in TANK_NODES}, rf_ac=True, choked=True)
    states = noise_over_states("tank_noise", text, site, point, "vs", frequency)

    text = prelude("model block: noise across the tank, pairs off", site)
    text += supplies(site, scalars["code"])
    text += receiver_instance(point, gates={net: point["means"][net] for net in GATES},
                              tanks={net: point["means"][net] for net in TANK_NODES},
                              tails={net: site["vdd"] for net in TAILS}, rf_ac=True, choked=True)
    text += SENSE + CONTROL + "op\n"
    text += f"noise v(np,nn) vs lin 1 {frequency:.9g} {frequency:.9g}\n"
    text += echo("tank_noise_off.txt", "tank_noise_off", "onoise_spectrum") + ".endc\n"
    folder = simulate("tank_noise_off", text, site)
    off = read_scalars(os.path.join(folder, "tank_noise_off.txt"), ("tank_noise_off",))

    # The tank's differential current is half of i(tip) - i(tin).
    return [density / 4 for density in states], off["tank_noise_off"] ** 2 / 4


# IF load and tank

def load_block(site, point, scalars, f_lo):
    # IF impedance with every core gate held low, and the tank's with the core's tails lifted to vdd
    # Held gates would load the tank through the 0.4 pF gate couplers, so the tank run leaves
    # them free and turns the pairs off at their sources instead.
    text = prelude("model block: IF load", site)
    text += supplies(site, scalars["code"])
    text += receiver_instance(point, gates={net: 0.0 for net in GATES})
    text += "iif ifin ifip dc 0 ac 1\n" + CONTROL + "op\n"
    text += "ac dec 20 1e5 1e9\nlet zr = real(v(ifip) - v(ifin))\nlet zi = imag(v(ifip) - v(ifin))\n"
    text += "wrdata if_load.dat zr zi\n.endc\n"
    folder = simulate("if_load", text, site)
    if_load = read_wave(os.path.join(folder, "if_load.dat"), ("frequency", "zr", "zi"), "frequency")

    text = prelude("model block: tank", site)
    text += supplies(site, scalars["code"])
    text += receiver_instance(point, tails={net: site["vdd"] for net in TAILS})
    text += "itank xdut.tin xdut.tip dc 0 ac 1\n" + CONTROL + "op\n"
    low, high = f_lo * (1 - SWEEP_SPAN), f_lo * (1 + SWEEP_SPAN)
    text += f"ac lin {SWEEP_POINTS} {low:.9g} {high:.9g}\n"
    text += "let zr = real(v(xdut.tip) - v(xdut.tin))\nlet zi = imag(v(xdut.tip) - v(xdut.tin))\n"
    text += "wrdata tank.dat zr zi\n.endc\n"
    folder = simulate("tank", text, site)
    tank = read_wave(os.path.join(folder, "tank.dat"), ("frequency", "zr", "zi"), "frequency")
    return if_load, tank


def side_admittance(if_load, frequency):
    # Per-side admittance of the differential IF load
    impedance = np.interp(frequency, if_load["frequency"], if_load["zr"]) + \
        1j * np.interp(frequency, if_load["frequency"], if_load["zi"])
    return 2 / impedance


def fit_load(if_load, f_fit, extra):
    # Per-side R and C of the IF node, with the switching core's mean admittance at f_fit added
    low = side_admittance(if_load, ltv.POLE_FLOOR) + extra.real
    high = side_admittance(if_load, f_fit) + extra
    resistance = 1 / low.real
    capacitance = high.imag / (2 * np.pi * f_fit)
    return ltv.positive("IF resistance", resistance), ltv.positive("IF capacitance", capacitance)


def resonance(frequency, real, imaginary):
    # Zero of the impedance phase, its peak resistance and the 3 dB bandwidth
    impedance = real + 1j * imaginary
    phase = np.angle(impedance)
    crossings = np.nonzero((phase[:-1] > 0) & (phase[1:] <= 0))[0]
    if len(crossings) != 1:
        raise MeasurementError(f"tank sweep has {len(crossings)} resonances, expected one")
    index = crossings[0]
    share = phase[index] / (phase[index] - phase[index + 1])
    centre = frequency[index] + share * (frequency[index + 1] - frequency[index])
    peak = float(np.interp(centre, frequency, np.abs(impedance)))
    above = np.abs(impedance) >= peak / math.sqrt(2)
    inside = np.nonzero(above)[0]
    if inside[0] == 0 or inside[-1] == len(frequency) - 1:
        raise MeasurementError("tank 3 dB band reaches the end of the sweep")
    bandwidth = frequency[inside[-1]] - frequency[inside[0]]
    return peak, centre, centre / bandwidth


# mismatch of the tanks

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


def mismatch_block(site, point, scalars, f_lo):
    # Tank resonance of both cells in each of 20 receivers, every device drawn once
    text = prelude("model block: tank mismatch", site, mismatch_header(site))
    text += supplies(site, scalars["code"])
    for sample in range(SAMPLES):
        suffix = f"_{sample}"
        text += receiver_instance(point, suffix, tails={net: site["vdd"] for net in TAILS})
        text += f"iti{suffix} xdut{suffix}.tin xdut{suffix}.tip dc 0 ac 1\n"
        text += f"itq{suffix} xdut{suffix}.tqn xdut{suffix}.tqp dc 0 ac 1\n"
    low, high = f_lo * (1 - SWEEP_SPAN), f_lo * (1 + SWEEP_SPAN)
    text += CONTROL + f"op\nac lin {SWEEP_POINTS} {low:.9g} {high:.9g}\n"
    columns = []
    for sample in range(SAMPLES):
        for cell, (positive_net, negative_net) in (("i", ("tip", "tin")), ("q", ("tqp", "tqn"))):
            difference = f"(v(xdut_{sample}.{positive_net}) - v(xdut_{sample}.{negative_net}))"
            text += f"let {cell}r{sample} = real{difference}\nlet {cell}i{sample} = imag{difference}\n"
            columns += [f"{cell}r{sample}", f"{cell}i{sample}"]
    text += f"wrdata tanks.dat {' '.join(columns)}\n.endc\n"
    folder = simulate("mismatch", text, site)
    sweep = read_wave(os.path.join(folder, "tanks.dat"), ("frequency",) + tuple(columns), "frequency")
    samples = []
    for sample in range(SAMPLES):
        tanks = {}
        for cell in ("i", "q"):
            tanks[cell] = resonance(sweep["frequency"], sweep[f"{cell}r{sample}"], sweep[f"{cell}i{sample}"])
        samples.append(tanks)
    return samples


# model

def build(site):
    scalars, result, stress = receiver(site)
    f_lo, f_if = result["f_lo"], result["f_if"]
    point = operating_point(stress, result)
    progress(f"model: LO {f_lo / 1e6:.3f} MHz, tank swing {point['swing']:.3f} V, "
             f"coupling lag {math.degrees(point['coupling_lag']):.1f} deg")

    tank_noise, passive_noise = tank_noise_block(site, point, scalars, f_lo)
    transfer, loading = states_block(site, point, scalars, f_lo, f_if)
    gm = gm_block(site, point, scalars, f_lo, loading)
    injected = injection_run(site, scalars, f_lo)
    state_noise = noise_block(site, point, scalars, gm)
    if_load, tank = load_block(site, point, scalars, f_lo)
    samples = mismatch_block(site, point, scalars, f_lo)

    # conversion gain of each cell against its transistor figure
    figures = {}
    errors = []
    model_gains = {}
    loads = {}
    factors = {}
    for cell in CELLS:
        extra = loading[cell]["admittance"]
        resistance, capacitance = fit_load(if_load, f_if, extra)
        measured = injected[cell]["impedance"]
        loads[cell], misfit = ltv.fit_sharing(measured, resistance, capacitance, f_lo)
        figures[f"if_fit_error_{cell.lower()}_db"] = misfit
        frozen = ltv.commutation(transfer[(1, cell)])
        factors[cell] = ltv.commutation_from_run(injected[cell]["transimpedance"], measured,
                                                injected[cell]["f_mixed"])
        gain = ltv.conversion_gain(f_if, gm["transconductance"][cell], factors[cell], loads[cell])
        model_gains[cell] = ltv.decibels(gain)
        errors.append(ltv.gain_error(model_gains[cell], result["gains"][cell]))
        progress(f"model: cell {cell} G_m {gm['transconductance'][cell] * 1e3:.2f} mS, commutation "
                 f"{factors[cell]:.4f} (frozen states {frozen:.4f}), |Z_IF| "
                 f"{abs(ltv.if_impedance(f_if, **loads[cell])):.1f} ohm, model {model_gains[cell]:.3f} dB, "
                 f"transistors {result['gains'][cell]:.3f} dB")
    ltv.if_phase(transfer[(1, "I")], transfer[(1, "Q")])
    load = loads["I"]

    # write the gain curve for the datasheet, with the transistor point in its header
    curve = np.logspace(5, 9, CURVE_POINTS)
    columns = [curve] + [20 * np.log10(ltv.conversion_gain(
        curve, gm["transconductance"][cell], factors[cell], loads[cell])) for cell in CELLS]
    with open(os.path.join(site["folder"], "model_gain.dat"), "w") as handle:
        handle.write(f"# bench IF {f_if:.6g} Hz, transistors I {result['gains']['I']:.4f} dB, "
                     f"Q {result['gains']['Q']:.4f} dB\n")
        handle.write("frequency gain_i_db gain_q_db\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    factor_i = factors["I"]
    figures["gain_db"] = min(model_gains.values())
    figures["gain_1mhz_db"] = ltv.decibels(
        ltv.conversion_gain(F_SPEC_IF, gm["transconductance"]["I"], factor_i, load))
    figures["gain_transistors_db"] = result["gain"]
    figures["bench_if_mhz"] = f_if / 1e6
    figures["gain_error_db"] = max(errors)
    figures["if_pole_mhz"] = ltv.if_pole(load) / 1e6
    figures["if_resistance_ohm"] = load["resistance"]
    figures["if_capacitance_pf"] = load["capacitance"] * 1e12
    figures["shared_capacitance_ff"] = load["shared"] * 1e15
    figures["transconductance_ms"] = gm["transconductance"]["I"] * 1e3
    figures["transconductance_short_ms"] = gm["short_circuit"] * 1e3
    figures["commutation"] = factor_i
    figures["commutation_frozen"] = ltv.commutation(transfer[(1, "I")])

    # noise figure of cell I
    source_noise = 4 * ltv.BOLTZMANN * (site["temp"] + 273.15) * SOURCE_RESISTANCE * \
        (gm["transconductance"]["I"] / 2) ** 2
    # The frozen states give the shape of the time-variant transconductance; its size is the
    # commutation of the running receiver.
    scale = factor_i / ltv.commutation(transfer[(1, "I")])
    harmonics = {order: scale * ltv.harmonic(transfer[(order, "I")], -order) for order in HARMONICS}
    figures["nf_dsb_db"] = ltv.noise_figure_dsb(gm["tail_noise"], harmonics, source_noise, state_noise)

    # phase noise of the tank
    peak, centre, quality = resonance(tank["frequency"], tank["zr"], tank["zi"])
    kelvin = site["temp"] + 273.15
    thermal = 4 * ltv.BOLTZMANN * kelvin / peak
    sensitivity = ltv.phase_sensitivity([state["tip"] - state["tin"] for state in point["states"]])
    capacitance = quality / (2 * math.pi * centre * peak)
    figures["pn_dbc_hz"] = ltv.hajimiri(OFFSET, sensitivity, tank_noise, capacitance, point["swing"])
    figures["pn_excess_factor"] = 2 * float(np.mean(sensitivity ** 2 * np.asarray(tank_noise))) / thermal
    figures["pn_passive_ratio"] = passive_noise / thermal
    if not PASSIVE_BAND[0] <= figures["pn_passive_ratio"] <= PASSIVE_BAND[1]:
        raise MeasurementError(f"tank noise with the pairs off is {figures['pn_passive_ratio']:.3f} "
                               f"times 4kT/R_p, not the tank's own noise")
    progress(f"model: tank Q {quality:.2f}, R_p {peak:.1f} ohm, C {capacitance * 1e12:.3f} pF, "
             f"excess noise factor {figures['pn_excess_factor']:.2f}, pairs off "
             f"{figures['pn_passive_ratio']:.3f} of 4kT/R_p")
    figures["tank_q"] = quality
    figures["tank_resistance_ohm"] = peak

    # quadrature error over the mismatch draw
    coupling = (gm["currents"]["ctaili"] + gm["currents"]["ctailq"]) / \
        (gm["currents"]["taili"] + gm["currents"]["tailq"])
    phases, ratios = [], []
    for tanks in samples:
        error, ratio = ltv.quadrature((tanks["i"][0], tanks["i"][1], quality),
                                      (tanks["q"][0], tanks["q"][1], quality),
                                      coupling, point["coupling_lag"])
        phases.append(abs(error))
        ratios.append(abs(20 * math.log10(ratio)))
    figures["iq_phase_err_deg"] = max(phases)
    figures["iq_amplitude_err_db"] = max(ratios)
    figures["coupling"] = coupling
    return figures


def measure(folder):
    site = corner()
    if os.path.abspath(folder) != os.path.abspath(site["folder"]):
        raise MeasurementError(f"run folder {folder} is not SIGNOFF_DIR")
    try:
        return build(site)
    except ltv.ModelError as error:
        raise MeasurementError(f"model: {error}") from None


if __name__ == "__main__":
    sys.exit(run("model", measure))
