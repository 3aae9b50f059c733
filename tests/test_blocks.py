# Known answers of the model's block readers
import inspect
import math
import re
import textwrap

import numpy as np
import pytest

import synthetic
from kagami import blocks, model
from kagami.records import MeasurementError

F_LO = 2.44e9
LAG = 1.0
SWINGS = (0.6, 0.58)
# A 5 ps step puts the linear interpolation of a 0.3 V half-tank within 0.3 mV of the sine.
STATE_TOLERANCE = 2e-3


def patched(function, *changes):
    # Deliberate test bug: a copy of one reader with its text changed, so that a test can show
    # that its check catches that fault. The module itself is never changed.
    source = textwrap.dedent(inspect.getsource(function))
    for old, new in zip(changes[::2], changes[1::2]):
        assert source.count(old) == 1, f"{function.__name__} no longer holds {old!r} once"
        source = source.replace(old, new)
    namespace = dict(function.__globals__)
    exec(compile(source, f"<test bug in {function.__name__}>", "exec"), namespace)
    return namespace[function.__name__]


def plant(monkeypatch, name, *changes):
    monkeypatch.setattr(blocks, name, patched(getattr(blocks, name), *changes))


# code search

def test_code_margin_of_two_codes_about_the_target():
    # 2418.67 and 2465.65 MHz lie 23.33 and 23.65 MHz from 2442 MHz
    frequencies = [2560e6, 2510e6, 2465.65e6, 2418.67e6, 2372e6, 2330e6, 2290e6, 2255e6]
    assert blocks.choose_code(frequencies) == 3
    assert blocks.code_margin(frequencies, 3) == pytest.approx(0.16, abs=1e-9)


def test_code_margin_takes_the_nearest_rival():
    frequencies = [2560e6, 2510e6, 2450e6, 2441e6, 2372e6, 2330e6, 2290e6, 2255e6]
    assert blocks.code_margin(frequencies, 3) == pytest.approx(3.5, abs=1e-9)


def test_code_margin_of_a_code_not_nearest_fails():
    frequencies = [2560e6, 2510e6, 2450e6, 2441e6, 2372e6, 2330e6, 2290e6, 2255e6]
    with pytest.raises(MeasurementError, match="nearest"):
        blocks.code_margin(frequencies, 2)


@pytest.mark.parametrize("old, new", [("/ 2 / 1e6", "/ 1e6"), ("others - distances[code]", "distances[code] - others")],
                         ids=["factor_of_two", "swapped_sign"])
def test_code_margin_fault_fails(monkeypatch, old, new):
    plant(monkeypatch, "code_margin", old, new)
    with pytest.raises(AssertionError):
        test_code_margin_of_two_codes_about_the_target()


# oscillator block: state timing and tail currents

def expected_state(net, index):
    # The synthetic record's value of a net at the middle of state index of the last period
    moment = (index + 0.5) / blocks.STATES / F_LO - 1 / F_LO
    columns = synthetic.oscillator_columns(np.array([moment]), 0.0, F_LO, *SWINGS, LAG)
    return float(columns[net][0])


def check_oscillator(reading):
    assert reading["f_lo"] == pytest.approx(F_LO, rel=1e-5)
    assert reading["phase"] == pytest.approx(-90, abs=0.05)
    assert reading["swing"] == pytest.approx(min(SWINGS), rel=2e-3)
    assert reading["coupling_lag"] == pytest.approx(LAG, abs=2e-3)
    assert reading["currents"] == pytest.approx({"taili": 1.40e-3, "tailq": 1.45e-3, "ctaili": 0.20e-3,
                                                 "ctailq": 0.21e-3}, rel=1e-3)
    assert len(reading["states"]) == blocks.STATES
    for index, state in enumerate(reading["states"]):
        for net in blocks.HELD:
            assert state[net] == pytest.approx(expected_state(net, index), abs=STATE_TOLERANCE), (net, index)


def synthetic_oscillator(growth=0.0):
    time, columns = synthetic.oscillator_record(stop=24e-9, f_lo=F_LO, swing_i=SWINGS[0], swing_q=SWINGS[1],
                                                lag=LAG, step=5e-12, growth=growth)
    return {"time": time, **columns}


def test_oscillator_reader_known_answer():
    check_oscillator(blocks.oscillator_states(synthetic_oscillator(), "synthetic"))


OSCILLATOR_FAULTS = {
    "state_one_late": ("state_moments", "(np.arange(STATES) + 0.5)", "(np.arange(STATES) + 1.5)"),
    "sample_late": ("state_moments", "return stop - period +", "return stop - period + 5e-12 +"),
    "tail_sign": ("tail_currents", "-means[meter]", "means[meter]"),
}


@pytest.mark.parametrize("fault", OSCILLATOR_FAULTS)
def test_oscillator_reader_fault_fails(monkeypatch, fault):
    plant(monkeypatch, *OSCILLATOR_FAULTS[fault])
    with pytest.raises(AssertionError):
        check_oscillator(blocks.oscillator_states(synthetic_oscillator(), "synthetic"))


def test_growing_oscillator_is_refused():
    # 0.1 percent a ns moves the amplitude by about 0.4 percent between the halves of the window
    with pytest.raises(MeasurementError, match="settled block"):
        blocks.oscillator_states(synthetic_oscillator(growth=1e-3), "synthetic")


def sine_source(name, nodes, level, size, phase, stop, order=1):
    # ngspice SIN source whose value is level + size sin(order 2 pi f (t - stop) + phase)
    degrees = math.degrees(phase) - 360 * ((order * F_LO * stop) % 1)
    return f"{name} {nodes} sin({level} {size} {order * F_LO} 0 0 {degrees:.9f})\n"


def oscillator_deck(stop):
    # Sources in place of the oscillator, read through the block's own control and ammeters
    half = {"I": SWINGS[0] / 2, "Q": SWINGS[1] / 2}
    text = "* synthetic oscillator record\n.subckt gates\n"
    for gate, level, size, phase in (("gia", 0.62, -0.25, 0), ("gib", 0.62, 0.25, 0),
                                     ("gqa", 0.63, -0.24, -math.pi / 2), ("gqb", 0.63, 0.24, -math.pi / 2),
                                     ("kia", 0.7, 0.3, -math.pi / 2 - LAG), ("kib", 0.7, -0.3, -math.pi / 2 - LAG),
                                     ("kqa", 0.7, -0.3, -LAG), ("kqb", 0.7, 0.3, -LAG)):
        text += sine_source(f"v{gate}", f"{gate} 0", level, size, phase, stop)
    text += ".ends gates\nxcore gates\n"
    for net, level, size, phase in (("tip", 1.0, half["I"], 0), ("tin", 1.0, -half["I"], 0),
                                    ("tqp", 1.01, half["Q"], -math.pi / 2), ("tqn", 1.01, -half["Q"], -math.pi / 2)):
        text += sine_source(f"v{net}", f"{net} 0", level, size, phase, stop)
    # the tails swing at twice the LO
    for net, level, size, phase in (("taili", 0.30, 0.05, math.pi / 2), ("tailq", 0.31, 0.05, -math.pi / 2),
                                    ("ctaili", 0.45, 0.02, math.pi / 2 + 0.3),
                                    ("ctailq", 0.46, 0.02, -math.pi / 2 + 0.3)):
        text += sine_source(f"v{net}", f"{net} 0", level, size, phase, stop, 2)
    text += "vifip ifip 0 1.011\nvifin ifin 0 1.012\nvifqp ifqp 0 1.013\nvifqn ifqn 0 1.014\n"
    # each sink draws its tail's mean level over its resistor
    for meter, sink, _ in blocks.AMMETERS:
        text += blocks.ammeter(meter) + f"r{sink} {sink} 0 {'1k' if meter.startswith('am') else '2k'}\n"
    return text + blocks.oscillator_control(stop)


@pytest.fixture(scope="module")
def oscillator_run(tmp_path_factory):
    stop = 24e-9
    site = {"folder": str(tmp_path_factory.mktemp("oscillator"))}
    folder = blocks.simulate("oscillator", oscillator_deck(stop), site)
    return blocks.read_oscillator(folder, stop)


def check_simulated_oscillator(reading):
    assert reading["f_lo"] == pytest.approx(F_LO, rel=1e-5)
    assert reading["phase"] == pytest.approx(-90, abs=0.05)
    assert reading["coupling_lag"] == pytest.approx(LAG, abs=2e-3)
    # the sinks draw each tail's mean level, 0.30, 0.31, 0.45 and 0.46 V, over 1, 1, 2 and 2 kohm
    assert reading["currents"] == pytest.approx({"taili": 0.30e-3, "tailq": 0.31e-3, "ctaili": 0.225e-3,
                                                 "ctailq": 0.23e-3}, rel=1e-3)
    for index, state in enumerate(reading["states"]):
        for net in ("tip", "tqn", "gia", "kib", "kqa", "taili"):
            assert state[net] == pytest.approx(expected_state(net, index), abs=STATE_TOLERANCE), (net, index)


def test_oscillator_block_record_known_answer(oscillator_run):
    wave, path = oscillator_run
    check_simulated_oscillator(blocks.oscillator_states(wave, path))


@pytest.mark.parametrize("fault", OSCILLATOR_FAULTS)
def test_oscillator_block_record_fault_fails(monkeypatch, oscillator_run, fault):
    wave, path = oscillator_run
    plant(monkeypatch, *OSCILLATOR_FAULTS[fault])
    with pytest.raises(AssertionError):
        check_simulated_oscillator(blocks.oscillator_states(wave, path))


def test_ammeter_reversed_in_the_deck_fails(monkeypatch, tmp_path):
    plant(monkeypatch, "ammeter", 'f"v{meter} {sink} {tail} 0\\n"', 'f"v{meter} {tail} {sink} 0\\n"')
    folder = blocks.simulate("oscillator", oscillator_deck(24e-9), {"folder": str(tmp_path)})
    wave, path = blocks.read_oscillator(folder, 24e-9)
    with pytest.raises(AssertionError):
        check_simulated_oscillator(blocks.oscillator_states(wave, path))


# frozen states: rows and columns of the admittance matrices

def cell_pairs():
    # Products k v(row) v(column) within each cell, and from both tails into the other cell
    pairs = []
    for cell, nets in blocks.CELL_NETS.items():
        pairs += [(nets[0], nets[4], 1.1e-3), (nets[1], nets[5], 0.7e-3), (nets[4], nets[0], 0.3e-3),
                  (nets[2], nets[6], 0.9e-3), (nets[6], nets[1], 0.5e-3), (nets[3], nets[7], 0.4e-3),
                  (nets[7], nets[3], 1.3e-3), (nets[5], nets[5], 0.6e-3), (nets[0], nets[3], 0.2e-3)]
    pairs += [("tqp", "taili", 0.8e-3), ("tin", "tailq", 0.35e-3)]
    return pairs


def product_admittance(state):
    # The current k v(row) v(column) out of the row net gives row its share at both nets
    matrix = np.zeros((len(blocks.HELD), len(blocks.HELD)))
    for row, column, gain in cell_pairs():
        matrix[blocks.HELD.index(row), blocks.HELD.index(row)] += gain * state[column]
        matrix[blocks.HELD.index(row), blocks.HELD.index(column)] += gain * state[row]
    return matrix


def state_deck(states, f_a):
    text = "* synthetic frozen states\n"
    for index, net in enumerate(blocks.HELD):
        text += f"vf{net} {net} 0 dc {states[0][net]:.6f}\nr{net} {net} 0 {1 + index}k\nc{net} {net} 0 {index + 1}f\n"
    for number, (row, column, gain) in enumerate(cell_pairs()):
        text += f"b{number} {row} 0 i = {gain} * v({row}) * v({column})\n"
    text += "cx1 tip gib 3f\ncx2 tqn kqa 5f\n"
    return text + blocks.state_control(states, f_a)


def synthetic_states():
    generator = np.random.default_rng(7)
    states = [{net: float(generator.uniform(0.2, 1.2)) for net in blocks.HELD} for _ in range(4)]
    off = {net: float(generator.uniform(0.2, 1.2)) for net in blocks.HELD}
    off.update({gate: 0.0 for gate in blocks.GATES})
    return states + [off]


@pytest.fixture(scope="module")
def state_run(tmp_path_factory):
    states = synthetic_states()
    site = {"folder": str(tmp_path_factory.mktemp("states"))}
    return blocks.simulate("states", state_deck(states, F_LO), site), states


def check_time_variant(matrices, states):
    expected = np.array([product_admittance(state) - product_admittance(states[-1]) for state in states[:-1]])
    assert matrices.shape == expected.shape
    assert np.max(np.abs(matrices.imag)) < 1e-9
    assert matrices.real == pytest.approx(expected, abs=1e-9)


def test_state_admittances_known_answer(state_run):
    folder, states = state_run
    check_time_variant(blocks.read_time_variant(folder, len(states)), states)


STATE_FAULTS = {
    "transposed": ("time_variant_matrices", "matrices[:, rows, HELD.index(net)] = difference[:, run, rows]",
                   "matrices[:, HELD.index(net), rows] = difference[:, run, rows]"),
    "swapped_sign": ("time_variant_matrices", "difference = currents[:-1] - currents[-1][None]",
                     "difference = currents[-1][None] - currents[:-1]"),
    "state_shifted": ("state_currents", ".reshape(count, len(EXCITATIONS), len(HELD))",
                      ".reshape(count, len(EXCITATIONS), len(HELD))[list(range(1, count - 1)) + [0, count - 1]]"),
}


@pytest.mark.parametrize("fault", STATE_FAULTS)
def test_state_admittances_fault_fails(monkeypatch, state_run, fault):
    folder, states = state_run
    plant(monkeypatch, *STATE_FAULTS[fault])
    with pytest.raises(AssertionError):
        check_time_variant(blocks.read_time_variant(folder, len(states)), states)


def test_state_current_sign_reversed_in_the_deck_fails(monkeypatch, tmp_path):
    plant(monkeypatch, "current_columns", "= -real(i(vf{net}))", "= real(i(vf{net}))",
          "= -imag(i(vf{net}))", "= imag(i(vf{net}))")
    states = synthetic_states()
    folder = blocks.simulate("states", state_deck(states, F_LO), {"folder": str(tmp_path)})
    with pytest.raises(AssertionError):
        check_time_variant(blocks.read_time_variant(folder, len(states)), states)


def test_states_record_of_the_wrong_length_fails():
    data = np.zeros((len(blocks.EXCITATIONS) * 3 - 1, 1 + 2 * len(blocks.HELD)))
    with pytest.raises(MeasurementError, match="rows"):
        blocks.state_currents(data, 3, "synthetic")


# the linear sweep

LINKS = (("tip", "tin", 2e3, 20e-15), ("tip", "gib", 5e3, 15e-15), ("taili", "ctaili", 3e3, 0.0),
         ("tqp", "kqa", 4e3, 10e-15), ("tailq", "tqn", 6e3, 0.0), ("kia", "tqp", 7e3, 5e-15))
# controlled currents g v(control) out of the first net into the second
TRANSCONDUCTORS = (("tip", "taili", "gia", 2e-3), ("tqn", "tailq", "gqb", 1.5e-3))
# IF voltages as gains of held-net voltages
IF_GAINS = (("ifip", "tip", 2.0), ("ifin", "tin", -0.5), ("ifqp", "tqp", 3.0), ("ifqn", "kqa", 1.0))
RF_LOADS = (("taili", 1e3), ("tqp", 2e3))


def sweep_deck():
    text = "* synthetic linear sweep\nvs s0 0 dc 0 ac 1\n"
    for index, net in enumerate(blocks.HELD):
        text += f"vf{net} {net} 0 dc 0\nr{net} {net} 0 {10 + index}k\nc{net} {net} 0 {20 + index}f\n"
    for number, (first, second, resistance, capacitance) in enumerate(LINKS):
        text += f"rl{number} {first} {second} {resistance}\n"
        if capacitance:
            text += f"cl{number} {first} {second} {capacitance}\n"
    for number, (first, second, control, gain) in enumerate(TRANSCONDUCTORS):
        text += f"g{number} {first} {second} {control} 0 {gain}\n"
    for node, control, gain in IF_GAINS:
        text += f"e{node} {node} 0 {control} 0 {gain}\n"
    for number, (net, resistance) in enumerate(RF_LOADS):
        text += f"rs{number} s0 {net} {resistance}\n"
    return text + blocks.sweep_control(1e6)


def expected_sweep(frequency):
    count = len(blocks.HELD)
    index = {net: blocks.HELD.index(net) for net in blocks.HELD}
    admittance = np.zeros((len(frequency), count, count), dtype=complex)
    omega = 2 * np.pi * frequency
    for number, net in enumerate(blocks.HELD):
        admittance[:, index[net], index[net]] += 1 / ((10 + number) * 1e3) + 1j * omega * (20 + number) * 1e-15
    for first, second, resistance, capacitance in LINKS:
        link = 1 / resistance + 1j * omega * capacitance
        for a, b in ((first, second), (second, first)):
            admittance[:, index[a], index[a]] += link
            admittance[:, index[a], index[b]] -= link
    for first, second, control, gain in TRANSCONDUCTORS:
        admittance[:, index[first], index[control]] += gain
        admittance[:, index[second], index[control]] -= gain
    for net, resistance in RF_LOADS:
        admittance[:, index[net], index[net]] += 1 / resistance
    transfer = np.zeros((len(frequency), 2, count), dtype=complex)
    for node, control, gain in IF_GAINS:
        cell = 0 if node.startswith("ifi") else 1
        transfer[:, cell, index[control]] += gain if node.endswith("p") else -gain
    rf = np.zeros((len(frequency), count), dtype=complex)
    for net, resistance in RF_LOADS:
        rf[:, index[net]] = 1 / resistance
    return admittance, rf, transfer


@pytest.fixture(scope="module")
def sweep_run(tmp_path_factory):
    site = {"folder": str(tmp_path_factory.mktemp("sweep"))}
    return blocks.simulate("sweep", sweep_deck(), site)


def check_sweep(network):
    frequency = network["frequency"]
    assert frequency[0] == pytest.approx(blocks.SWEEP_LOW) and frequency[-1] == pytest.approx(1e6)
    admittance, rf, transfer = expected_sweep(frequency)
    assert network["admittance"] == pytest.approx(admittance, rel=1e-6, abs=1e-12)
    assert network["rf"] == pytest.approx(rf, rel=1e-6, abs=1e-12)
    assert network["transfer"] == pytest.approx(transfer, rel=1e-6, abs=1e-9)
    assert np.max(np.abs(network["rf_transfer"])) < 1e-9


def test_linear_sweep_known_answer(sweep_run):
    check_sweep(blocks.read_sweep(sweep_run))


SWEEP_FAULTS = {
    "transposed": ("sweep_network", "np.stack(currents[:count], axis=2)", "np.stack(currents[:count], axis=1)"),
    "rf_sign": ("sweep_network", '"rf": -currents[count]', '"rf": currents[count]'),
    "cells_swapped": ("sweep_network", 'for cell in "iq"]', 'for cell in "qi"]'),
}


@pytest.mark.parametrize("fault", SWEEP_FAULTS)
def test_linear_sweep_fault_fails(monkeypatch, sweep_run, fault):
    plant(monkeypatch, *SWEEP_FAULTS[fault])
    with pytest.raises(AssertionError):
        check_sweep(blocks.read_sweep(sweep_run))


def test_sweep_current_sign_reversed_in_the_deck_fails(monkeypatch, tmp_path):
    plant(monkeypatch, "current_columns", "= -real(i(vf{net}))", "= real(i(vf{net}))",
          "= -imag(i(vf{net}))", "= imag(i(vf{net}))")
    folder = blocks.simulate("sweep", sweep_deck(), {"folder": str(tmp_path)})
    with pytest.raises(AssertionError):
        check_sweep(blocks.read_sweep(folder))


# the oscillator block follows the top

def test_oscillator_fixture_takes_the_tops_coils(monkeypatch, tmp_path):
    top = tmp_path / "kagami_quad.sp"
    top.write_text(open(blocks.TOP).read().replace("ind_q10 l=4n", "ind_q10 l=3.6n"))
    monkeypatch.setattr(blocks, "TOP", str(top))
    text = blocks.oscillator_fixture({"gi": 0.6, "gq": 0.6, "bi": 0.7, "bq": 0.7})
    assert text.count("ind_q10 l=3.6n") == 4 and "l=4n" not in text
    assert "xgmi mi gi src 0 lmv_gm\n" in text and "xbias iref en en_late vgp bci bcq vbp bi bq gi gq vdd 0 rx_bias\n" in text


def test_oscillator_fixture_without_an_instance_fails(monkeypatch, tmp_path):
    top = tmp_path / "kagami_quad.sp"
    top.write_text(open(blocks.TOP).read().replace("xlqn tqn ifqn", "xlqx tqn ifqn"))
    monkeypatch.setattr(blocks, "TOP", str(top))
    with pytest.raises(MeasurementError, match="xlqn"):
        blocks.oscillator_fixture({"gi": 0.6, "gq": 0.6, "bi": 0.7, "bq": 0.7})


# the comparison record

def comparison_record(offset):
    # A receiver whose LO sits offset from the oscillator block's, with the tone placed as the bench places it
    block = 2.43e9
    time = synthetic.time_grid(blocks.comparison_stop(), uniform=True)
    return synthetic.receiver(time, f_lo=block + offset, f_rf=block + blocks.COMPARISON_IF), block


@pytest.mark.parametrize("offset", [-2.0e6, -0.5e6, 0.9e6])
def test_comparison_reads_its_window_after_the_settle(offset):
    wave, block = comparison_record(offset)
    reading = blocks.comparison_reading(wave, block, block + blocks.COMPARISON_IF)
    assert reading["lo_offset"] == pytest.approx(offset, abs=0.02e6)
    assert reading["f_if"] == pytest.approx(blocks.COMPARISON_IF - offset, abs=0.02e6)
    assert reading["start"] >= blocks.COMPARISON_SETTLE


def test_comparison_stop_holds_two_periods_at_the_limit():
    assert blocks.comparison_stop() - 2 / (blocks.COMPARISON_IF - blocks.COMPARISON_LO_ABOVE) == \
        pytest.approx(blocks.COMPARISON_SETTLE)


def test_comparison_beyond_its_offset_limit_fails():
    wave, block = comparison_record(blocks.COMPARISON_LO_ABOVE + 0.3e6)
    with pytest.raises(MeasurementError, match="holds two IF periods"):
        blocks.comparison_reading(wave, block, block + blocks.COMPARISON_IF)


# the noise blocks leave the switching gates free at the frequency they read

# A gate's own network at the IF is its bias resistor, 5 kohm for the pairs (its 0.4 pF coupling
# MIM is about 400 kohm at 1 MHz). A hold of 1 Mohm or more takes under half a percent of that
# resistor's noise current away from the gate.
GATE_HOLD_LEAST = 1e6
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class DeckBuilt(Exception):
    pass


def first_deck(monkeypatch, tmp_path, block, *arguments):
    # The text of the first deck that a noise block builds, from synthetic operating points
    decks = []

    def keep(name, text, site):
        decks.append(text)
        raise DeckBuilt(name)

    monkeypatch.setattr(blocks, "simulate", keep)
    state = {net: 0.6 for net in blocks.HELD}
    run = {"states": [state, dict(state, gia=0.9, gib=0.3)], "means": state, "code": 3, "f_lo": F_LO,
           "currents": {"taili": 1e-3, "tailq": 1e-3}}
    site = {"header": "corner.spice", "netlist": "netlist.spice", "folder": str(tmp_path), "vdd": 1.2, "temp": 27.0}
    with pytest.raises(DeckBuilt):
        block(site, {"bi": 0.55, "bq": 0.55}, run, *arguments)
    return decks[0]


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[tgkmunpf])?\w*", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def gate_holds(deck, frequency):
    # The impedance at the frequency of each top-level element on a core gate: a voltage source
    # holds it outright, an inductor or resistor by its impedance
    holds = {}
    for line in deck.split(".control")[0].splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[0][0].lower() not in "vlrc":
            continue
        for gate in blocks.GATES:
            if f"xdut.xcore.{gate}" in fields[1:3]:
                kind = fields[0][0].lower()
                if kind == "v":
                    impedance = 0.0
                else:
                    value = spice_number(fields[3])
                    impedance = {"l": 2 * math.pi * frequency * value, "r": value,
                                 "c": 1 / (2 * math.pi * frequency * value)}[kind]
                holds[gate] = min(holds.get(gate, math.inf), impedance)
    return holds


def check_gates_free(deck, frequency):
    holds = gate_holds(deck, frequency)
    assert sorted(holds) == sorted(blocks.GATES), "a gate is not held at its state's DC"
    tight = {gate: hold for gate, hold in holds.items() if hold < GATE_HOLD_LEAST}
    assert not tight, f"gates held at {frequency / 1e6:.6g} MHz through {tight} ohm"


def test_state_noise_leaves_the_gates_free_at_the_if(monkeypatch, tmp_path):
    # The pairs carry their gates' low-frequency noise to the IF, so the state noise must let the
    # gate-bias resistors' noise reach the gates
    deck = first_deck(monkeypatch, tmp_path, blocks.state_noise, model.F_SPEC_IF)
    check_gates_free(deck, model.F_SPEC_IF)


def test_tank_noise_leaves_the_gates_free_at_the_offset(monkeypatch, tmp_path):
    deck = first_deck(monkeypatch, tmp_path, blocks.tank_noise, model.OFFSET)
    check_gates_free(deck, F_LO + model.OFFSET)


def test_gate_held_by_a_voltage_source_is_refused():
    deck = "vfgia xdut.xcore.gia 0 dc 0.6\n" + "".join(
        f"vf{gate} x{gate} 0 dc 0.6\nlc{gate} xdut.xcore.{gate} x{gate} 1\n" for gate in blocks.GATES[1:])
    with pytest.raises(AssertionError, match="gia"):
        check_gates_free(deck, 1e6)
