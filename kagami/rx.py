# Receiver main bench
import math
import os
import sys

import numpy as np

from kagami import spectra
from kagami.records import MeasurementError, check_span, progress, read_scalars, read_wave, run

TANKS = ("tip", "tin", "tqp", "tqn")
IF_NODES = ("ifip", "ifin", "ifqp", "ifqn")
WAVE = ("time",) + TANKS + IF_NODES + ("taili", "tailq", "src", "idd")
CODES = 8
SEARCH_TARGET = 2.442e9
# With the tone placed from the main run's own LO reading, the IF must land within this share of fif
IF_BAND = 0.1
# A latched pair puts its whole current, about 1.4 mA, on one side: 1.4 mA x 180 ohm = 252 mV
# between the IF nodes. A quarter of that, 63 mV, still refuses a latch, while mismatch alone has
# put up to 16 mV there in samples that oscillate and lock.
OFFSET_LIMIT = 63e-3
SWING_LIMIT = 50e-3
SETTLE = 50e-9
LOCK_SPREAD = 1e-3
PERIOD_SPREAD = 0.1
IF_ESTIMATES = 4
STRESS_FILE = "rx_stress.dat"
MAIN_SCALARS = ("f_rf", "v_avail", "vdd", "p_ref_w", "code", "code_fixed", "fif", "tone_from_reading",
                "f_lo_read", "t_read", "t_settle", "t_stop")


def device_terminals():
    # Drain, gate, source and bulk of every device by class, as the bench writes the nodes
    core, tanks, otas, bias = "xdut.xrx.xcore.", ("xdut.xrx.xtanki.", "xdut.xrx.xtankq."), \
        (("xdut.xrx.xcmi.", "xdut.bi"), ("xdut.xrx.xcmq.", "xdut.bq")), "xdut.xrx.xbias."
    tank = ("xdut.xrx.tip", "xdut.xrx.tin", "xdut.xrx.tqp", "xdut.xrx.tqn")
    tails = ("xdut.xrx.taili", "xdut.xrx.taili", "xdut.xrx.tailq", "xdut.xrx.tailq")
    coupling_tails = ("xdut.xrx.ctaili", "xdut.xrx.ctaili", "xdut.xrx.ctailq", "xdut.xrx.ctailq")
    classes = {
        "pair": [(drain, core + gate, tail, "0")
                 for drain, gate, tail in zip(tank, ("gia", "gib", "gqa", "gqb"), tails)],
        "coupling": [(drain, core + gate, tail, "0")
                     for drain, gate, tail in zip(tank, ("kia", "kib", "kqa", "kqb"), coupling_tails)],
        "gm": [("xdut.xrx.taili", "xdut.xrx.gi", "xdut.xrx.src", "0"),
               ("xdut.xrx.tailq", "xdut.xrx.gq", "xdut.xrx.src", "0")],
        "varactor": [("vtune", node, "vtune", "0") for node in tank],
        "bank": [],
        "pullup": [],
        "ota": [],
        "bias": [],
    }
    for prefix in tanks:
        for bit in range(3):
            plate_p, plate_n, control = f"{prefix}a{bit}", f"{prefix}n{bit}", f"b{bit}"
            classes["bank"] += [(plate_p, control, plate_n, "0"), (plate_p, control, "0", "0"),
                                (plate_n, control, "0", "0")]
            classes["pullup"] += [(plate, control, "vdd", "vdd") for plate in (plate_p, plate_n)]
    vbp, vgp, enb, late = "xdut.xrx.vbp", "xdut.xrx.vgp", bias + "enb", "xdut.xrx.en_late"
    foot, hold = bias + "mirror_foot", bias + "hold"
    for prefix, out in otas:
        tail, diode, late_b = prefix + "tail", prefix + "da", prefix + "en_late_b"
        classes["ota"] += [
            (prefix + "sense_foot", "en", "0", "0"), (prefix + "ref_foot", "en", "0", "0"),
            (late_b, late, "vdd", "vdd"), (late_b, late, "0", "0"),
            (prefix + "tail_switch", late_b, "vdd", "vdd"), (tail, vbp, prefix + "tail_switch", "vdd"),
            (diode, prefix + "sen", tail, tail), (out, prefix + "ref", tail, tail),
            (diode, diode, "0", "0"), (out, diode, "0", "0")]
    classes["bias"] = [
        (enb, "en", "vdd", "vdd"), (enb, "en", "0", "0"), ("iref", "iref", foot, "0"),
        ("xdut.xrx.ctaili", "iref", foot, "0"), ("xdut.xrx.ctailq", "iref", foot, "0"),
        (vbp, "iref", foot, "0"), (vbp, vbp, "vdd", "vdd"), (vgp, vbp, "vdd", "vdd"),
        (vgp, vgp, bias + "rs", "0"),
        (late, bias + "delay", "vdd", "vdd"), (late, bias + "delay", "0", "0"),
        (bias + "en_late_b", late, "vdd", "vdd"), (bias + "en_late_b", late, "0", "0"),
        (bias + "pulse", enb, "vdd", "vdd"), (vgp, late, bias + "pulse", "vdd"),
        (bias + "hold_feed", late, "vdd", "vdd"), (hold, hold, bias + "hold_foot", "0"),
        ("xdut.bi", bias + "en_late_b", hold, "0"), ("xdut.bq", bias + "en_late_b", hold, "0"),
        ("xdut.xrx.gi", bias + "en_late_b", hold, "0"), ("xdut.xrx.gq", bias + "en_late_b", hold, "0"),
        (foot, "en", "0", "0"), (vbp, "en", "vdd", "vdd"), ("iref", enb, "0", "0"), (vgp, enb, "0", "0"),
    ]
    return classes


def stress_nodes():
    nodes = set()
    for devices in device_terminals().values():
        for device in devices:
            nodes.update(node for node in device if node != "0")
    return sorted(nodes)


def device_voltages(wave):
    # Largest gate-oxide voltage (gate to source, drain or bulk), drain-source voltage and
    # junction voltage (drain or source to bulk) of each class
    def node(name):
        return 0.0 if name == "0" else wave[name]

    def largest(first, second):
        return float(np.max(np.abs(node(first) - node(second))))

    figures = {}
    for name, devices in device_terminals().items():
        gate_oxide = max(largest(gate, other) for drain, gate, source, bulk in devices
                         for other in (drain, source, bulk))
        drain_source = max(largest(drain, source) for drain, _, source, _ in devices)
        junction = max(largest(terminal, bulk) for drain, _, source, bulk in devices
                       for terminal in (drain, source))
        figures[f"vmax_gate_{name}_v"] = gate_oxide
        figures[f"vmax_ds_{name}_v"] = drain_source
        figures[f"vmax_junction_{name}_v"] = junction
    return figures


def check_operating_point(wave, path):
    # Refuse a latched pair at the first sample and return the larger offset of the two cells
    worst = 0.0
    for positive, negative in (("ifip", "ifin"), ("ifqp", "ifqn")):
        offset = wave[positive][0] - wave[negative][0]
        if abs(offset) > OFFSET_LIMIT:
            raise MeasurementError(
                f"{path}: operating point has {offset * 1e3:.2f} mV between {positive} and {negative}, "
                "a latched pair")
        worst = max(worst, abs(offset))
    return worst


def tanks(wave):
    return wave["tip"] - wave["tin"], wave["tqp"] - wave["tqn"]


def check_lo(wave, start, stop, label):
    # Require both tanks swinging, at one frequency, with Q lagging I
    time = wave["time"]
    tank_i, tank_q = tanks(wave)
    for name, tank in (("I", tank_i), ("Q", tank_q)):
        swing = spectra.amplitude(time, tank, start, stop)
        if swing < SWING_LIMIT:
            raise MeasurementError(
                f"{label}: {name} tank swings {swing * 1e3:.1f} mV, nothing oscillates")
    f_i = spectra.crossing_frequency(time, tank_i, start, stop)
    f_q = spectra.crossing_frequency(time, tank_q, start, stop)
    if abs(f_q - f_i) > LOCK_SPREAD * f_i:
        raise MeasurementError(
            f"{label}: I tank at {f_i / 1e6:.3f} MHz, Q tank at {f_q / 1e6:.3f} MHz, not locked")
    phase = spectra.crossing_phase(time, tank_i, tank_q, start, stop)
    if not -180 < phase < 0:
        raise MeasurementError(f"{label}: LO phase of Q against I is {phase:+.2f} deg, wrong sense")
    return f_i, phase


def analysed_window(wave, f_rf, label):
    # Find the last two IF periods, with the LO measured over the same window
    time = wave["time"]
    end = time[-1]
    tank_i = tanks(wave)[0]
    if end < SETTLE:
        raise MeasurementError(f"{label}: record of {end * 1e9:.2f} ns is too short")
    swing = spectra.amplitude(time, tank_i, end - SETTLE, end)
    if swing < SWING_LIMIT:
        raise MeasurementError(f"{label}: I tank swings {swing * 1e3:.1f} mV, nothing oscillates")
    f_lo = spectra.crossing_frequency(time, tank_i, end - SETTLE, end)
    for _ in range(IF_ESTIMATES):
        f_if = f_rf - f_lo
        if f_if <= 0:
            raise MeasurementError(
                f"{label}: RF {f_rf / 1e6:.3f} MHz is not above the LO at {f_lo / 1e6:.3f} MHz")
        if end < 2 / f_if + SETTLE:
            raise MeasurementError(
                f"{label}: record of {end * 1e9:.2f} ns is shorter than two IF periods "
                f"({2e9 / f_if:.2f} ns) plus 50 ns")
        f_lo = spectra.crossing_frequency(time, tank_i, end - 2 / f_if, end)
    f_if = f_rf - f_lo
    if f_if <= 0 or end < 2 / f_if + SETTLE:
        raise MeasurementError(f"{label}: IF at {f_if / 1e6:.3f} MHz leaves no analysed window")
    return end - 2 / f_if, end, f_if


def conversion(wave, f_rf, v_avail, label):
    if v_avail <= 0:
        raise MeasurementError(f"{label}: v_avail is {v_avail:g}")
    start, stop, f_if = analysed_window(wave, f_rf, label)
    f_lo, lo_phase = check_lo(wave, start, stop, label)
    time = wave["time"]
    gains = {}
    phasors = {}
    for cell, positive, negative in (("I", "ifip", "ifin"), ("Q", "ifqp", "ifqn")):
        output = wave[positive] - wave[negative]
        phasors[cell] = spectra.phasor(time, output, f_if, start, stop)
        if abs(phasors[cell]) == 0:
            raise MeasurementError(f"{label}: no IF on cell {cell}")
        spread = spectra.period_spread(time, output, f_if, start, 2)
        if spread > PERIOD_SPREAD:
            raise MeasurementError(
                f"{label}: cell {cell} IF differs by {spread * 100:.1f} percent between the two IF "
                "periods, the record is not coherent")
        gains[cell] = 20 * math.log10(abs(phasors[cell]) / v_avail)
    if_phase = math.degrees(np.angle(phasors["Q"] / phasors["I"]))
    if not 0 < if_phase < 180:
        raise MeasurementError(f"{label}: IF phase of Q against I is {if_phase:+.2f} deg, wrong sense")
    progress(f"{label}: LO {f_lo / 1e6:.3f} MHz, IF {f_if / 1e6:.4f} MHz, window "
             f"{start * 1e9:.2f} to {stop * 1e9:.2f} ns, gain I {gains['I']:.3f} dB, Q {gains['Q']:.3f} dB")
    return {
        "start": start, "stop": stop, "f_lo": f_lo, "f_if": f_if, "lo_phase": lo_phase,
        "gain": min(gains.values()), "gains": gains, "if_phase": if_phase,
    }


def code_margin(frequencies, code):
    # Half the least amount by which another code reads farther from the target than the chosen one
    distance = np.abs(np.asarray(frequencies, dtype=float) - SEARCH_TARGET)
    others = np.delete(distance, int(code))
    return float(np.min(others - distance[int(code)]) / 2)


def check_search(search, code, path, fixed=False):
    # Check the search's own choice and, unless the main run's code was given, that the main run used it
    for name, value in (("main run's code", code), ("search's code", search["code"])):
        if value != round(value) or not 0 <= value < CODES:
            raise MeasurementError(f"{path}: {name} {value:g} is not a bank code")
    chosen = int(search["code"])
    if chosen != code and not fixed:
        raise MeasurementError(f"{path}: search picked code {chosen}, main run used {code:g}")
    frequencies = np.array([search[f"f_code{index}"] for index in range(CODES)])
    if np.any(frequencies <= 0):
        raise MeasurementError(f"{path}: a code has no LO frequency")
    nearest = int(np.argmin(np.abs(frequencies - SEARCH_TARGET)))
    if nearest != chosen:
        raise MeasurementError(
            f"{path}: code {nearest} ({frequencies[nearest] / 1e6:.2f} MHz) is nearer "
            f"{SEARCH_TARGET / 1e6:.0f} MHz than the chosen code {chosen}")
    margin = code_margin(frequencies, chosen)
    progress(f"search: code {chosen} at {frequencies[chosen] / 1e6:.2f} MHz, "
             f"{margin / 1e6:.3f} MHz from the nearest code boundary"
             + (f", main run at the given code {int(code)}" if fixed else ""))
    return margin / 1e6


def check_placement(figures, scalars, label):
    # Refuse an IF outside the band about fif when the tone was placed from the main run's own LO reading
    if not scalars["tone_from_reading"]:
        return
    fif = scalars["fif"] / 1e6
    if abs(figures["if_mhz"] - fif) > IF_BAND * fif:
        raise MeasurementError(
            f"{label}: IF {figures['if_mhz']:.4f} MHz is not within {IF_BAND * 100:.0f} percent of "
            f"fif {fif:.4f} MHz (LO read at {scalars['f_lo_read'] / 1e6:.3f} MHz, "
            f"{figures['lo_mhz']:.3f} MHz over the analysed window)")


def measure(folder):
    wave_path = os.path.join(folder, "rx_main.dat")
    scalar_path = os.path.join(folder, "rx_main.txt")
    search_path = os.path.join(folder, "rx_search.txt")
    scalars = read_scalars(scalar_path, MAIN_SCALARS)
    for name in ("code_fixed", "tone_from_reading"):
        if scalars[name] not in (0, 1):
            raise MeasurementError(f"{scalar_path}: {name} is {scalars[name]:g}, not 0 or 1")
    search = read_scalars(search_path, ("code",) + tuple(f"f_code{index}" for index in range(CODES)))
    margin = check_search(search, scalars["code"], search_path, bool(scalars["code_fixed"]))
    progress(f"rx: reading {wave_path}")
    wave = read_wave(wave_path, WAVE)
    check_span(wave, wave_path, scalars["t_stop"])
    check_operating_point(wave, wave_path)
    figures = main_figures(wave, scalars, "rx")
    check_placement(figures, scalars, "rx")
    figures.update({
        "code": int(scalars["code"]),
        "search_code": int(search["code"]),
        "code_margin_mhz": margin,
        "search_error_mhz": figures["lo_mhz"] - search[f"f_code{int(scalars['code'])}"] / 1e6,
        "lo_read_error_mhz": figures["lo_mhz"] - scalars["f_lo_read"] / 1e6,
    })

    # Take the device voltages over the whole main run
    stress_path = os.path.join(folder, STRESS_FILE)
    progress(f"rx: reading {stress_path}")
    stress = read_wave(stress_path, ("time",) + tuple(stress_nodes()))
    check_span(stress, stress_path, scalars["t_stop"])
    return {**figures, **device_voltages(stress)}


def main_figures(wave, scalars, label):
    result = conversion(wave, scalars["f_rf"], scalars["v_avail"], label)
    time = wave["time"]
    start, stop = result["start"], result["stop"]
    if start < scalars["t_settle"]:
        raise MeasurementError(
            f"{label}: the last two IF periods at {result['f_if'] / 1e6:.3f} MHz start at {start * 1e9:.2f} ns, "
            f"before the settling time of {scalars['t_settle'] * 1e9:.2f} ns")

    # Take supply figures over the analysed window
    vdd = scalars["vdd"]
    drop = max(vdd - spectra.mean(time, wave[node], start, stop) for node in IF_NODES)
    headroom = min(spectra.minimum(time, wave[tail] - wave["src"], start, stop)
                   for tail in ("taili", "tailq"))
    supply = spectra.mean(time, wave["idd"], start, stop)
    if supply <= 0:
        raise MeasurementError(
            f"{label}: mean idd is {supply * 1e3:.3f} mA, not a current drawn from the supply")
    return {
        "conv_gain_db": result["gain"],
        "iq_phase_err_deg": abs(result["if_phase"] - 90),
        "drop_mv": drop * 1e3,
        "vds_gm_mv": headroom * 1e3,
        "power_mw": (supply * vdd + scalars["p_ref_w"]) * 1e3,
        "lo_mhz": result["f_lo"] / 1e6,
        "lo_phase_deg": result["lo_phase"],
        "if_mhz": result["f_if"] / 1e6,
    }


if __name__ == "__main__":
    sys.exit(run("rx", measure))
