# LMV cell LTV model
import cmath
import math

import numpy as np
from scipy import optimize

BOLTZMANN = 1.380649e-23
POLE_FLOOR = 1e5


class ModelError(Exception):
    pass


def positive(name, value):
    if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
        raise ModelError(f"parameter {name} is {value!r}, not a positive number")
    return float(value)


def harmonic(states, order=1):
    # Fourier coefficient X_n of a quantity held at N frozen states over one LO period
    # State k stands for the interval [kT/N, (k+1)T/N), so each term carries the interval's
    # own integral of exp(-j n w0 t): a square wave then gives exactly 2/pi.
    return complex(staircase(states, order))


def staircase(states, order):
    # Fourier coefficient of order p of a quantity held at N states, element by element
    # States may be numbers or matrices (axis 0 is the state). Order 0 is the plain mean.
    values = np.asarray(states, dtype=complex)
    count = values.shape[0]
    if count < 4:
        raise ModelError(f"{count} switching states, at least 4 needed")
    if not np.all(np.isfinite(values)):
        raise ModelError("a switching state holds a value that is not finite")
    if order == 0:
        return values.mean(axis=0)
    index = np.arange(count)
    interval = (1 - np.exp(-2j * np.pi * order / count)) / (2j * np.pi * order)
    weights = np.exp(-2j * np.pi * order * index / count) * interval
    return np.tensordot(weights, values, axes=(0, 0))


def sidebands(f_rf, f_lo, highest):
    # Angular frequencies of the sidebands w_RF + m w_LO, m = -M ... M
    orders = np.arange(-highest, highest + 1)
    return orders, 2 * np.pi * (f_rf + orders * f_lo)


def conversion_solve(linear, conductance, capacitance, omegas, sources):
    # Sideband voltages of a linear periodically time-variant network (conversion matrix)
    # linear[s] is the time-invariant admittance matrix of the K held nodes at sideband s,
    # conductance[k] and capacitance[k] the time-variant part at frozen state k, and sources[s]
    # the currents driven into the nodes. Current into a node from the time-variant part is
    # G(t) v + d/dt (C(t) v), so block (m, n) holds G[m-n] + j w_m C[m-n].
    linear = np.asarray(linear, dtype=complex)
    conductance = np.asarray(conductance, dtype=complex)
    capacitance = np.asarray(capacitance, dtype=complex)
    sources = np.asarray(sources, dtype=complex)
    omegas = np.asarray(omegas, dtype=float)
    count = len(omegas)
    if count < 3 or count % 2 != 1:
        raise ModelError(f"{count} sidebands: the conversion matrix needs an odd count of at least 3")
    highest = count // 2
    states = conductance.shape[0]
    if states <= 4 * highest:
        raise ModelError(f"{states} states cannot carry harmonics up to {2 * highest}: "
                         f"give more than {4 * highest} states or fewer sidebands")
    nodes = linear.shape[-1]
    if linear.shape != (count, nodes, nodes) or conductance.shape[1:] != (nodes, nodes) \
            or capacitance.shape != conductance.shape or sources.shape != (count, nodes):
        raise ModelError("conversion matrix parts disagree in sideband, state or node count")
    coefficients_g = {order: staircase(conductance, order) for order in range(-2 * highest, 2 * highest + 1)}
    coefficients_c = {order: staircase(capacitance, order) for order in range(-2 * highest, 2 * highest + 1)}
    matrix = np.zeros((count * nodes, count * nodes), dtype=complex)
    for row in range(count):
        for column in range(count):
            order = row - column
            block = coefficients_g[order] + 1j * omegas[row] * coefficients_c[order]
            if row == column:
                block = block + linear[row]
            matrix[row * nodes:(row + 1) * nodes, column * nodes:(column + 1) * nodes] = block
    condition = np.linalg.cond(matrix)
    if not math.isfinite(condition) or condition > 1e13:
        raise ModelError(f"conversion matrix is singular (condition number {condition:.3g})")
    solution = np.linalg.solve(matrix, sources.reshape(-1))
    return solution.reshape(count, nodes)


def at_frequency(grid, values, frequency):
    # A swept quantity at any frequency, interpolated in log frequency; a negative frequency
    # gives the conjugate of its mirror, as for every real network
    grid = np.asarray(grid, dtype=float)
    values = np.asarray(values, dtype=complex)
    magnitude = abs(frequency)
    if not grid[0] <= magnitude <= grid[-1]:
        raise ModelError(f"{magnitude / 1e6:.3f} MHz lies outside the sweep "
                         f"({grid[0] / 1e6:.3f} to {grid[-1] / 1e6:.3f} MHz)")
    flat = values.reshape(len(grid), -1)
    position = np.log(magnitude)
    logs = np.log(grid)
    value = np.array([np.interp(position, logs, column.real) + 1j * np.interp(position, logs, column.imag)
                      for column in flat.T]).reshape(values.shape[1:])
    return value if frequency >= 0 else np.conj(value)


def time_variant(admittances, f_a):
    # Conductance and capacitance of each frozen state's time-variant admittance taken at f_a
    admittances = np.asarray(admittances, dtype=complex)
    return admittances.real, admittances.imag / (2 * np.pi * positive("f_a", f_a))


def sideband_response(network, f_rf, highest, drive):
    # Node voltages at every sideband of f_rf for currents drive(order, frequency) into the held nodes
    orders, omegas = sidebands(f_rf, network["f_lo"], highest)
    frequencies = omegas / (2 * np.pi)
    linear = np.array([at_frequency(network["grid"], network["admittance"], f) for f in frequencies])
    sources = np.array([drive(order, f) for order, f in zip(orders, frequencies)])
    voltages = conversion_solve(linear, network["conductance"], network["capacitance"], omegas, sources)
    return dict(zip(orders.tolist(), voltages)), dict(zip(orders.tolist(), frequencies))


def if_output(network, voltages, frequencies):
    # Differential IF voltage of each cell at the IF sideband (order -1) from the held-node voltages
    transfer = at_frequency(network["grid"], network["transfer"], frequencies[-1])
    return transfer @ voltages[-1]


def if_response(network, f_if, highest, order, drive):
    # IF voltage of each cell for currents drive(frequency) into the held nodes at one sideband
    f_rf = network["f_lo"] + positive("f_if", f_if)
    nodes = network["admittance"].shape[-1]

    def sources(each, frequency):
        return np.asarray(drive(frequency), dtype=complex) if each == order else np.zeros(nodes, dtype=complex)

    voltages, frequencies = sideband_response(network, f_rf, highest, sources)
    return if_output(network, voltages, frequencies)


def receiver_gain(network, f_if, highest):
    # IF voltage of each cell per available source volt for a tone f_if above the LO
    # The RF run drives 1 V of EMF, which makes 0.5 V available.
    return 2 * if_response(network, f_if, highest, 0,
                           lambda frequency: at_frequency(network["grid"], network["rf"], frequency))


def tail_gain(network, f_if, highest, currents):
    # IF voltage of each cell for fixed RF tail currents, for the IF response alone
    return if_response(network, f_if, highest, 0, lambda frequency: currents)


def if_pole(network, highest, currents, cell=0, floor=POLE_FLOOR, points=60):
    # Frequency at which the IF response to fixed tail currents falls 3 dB below its value at 100 kHz
    reference = abs(tail_gain(network, floor, highest, currents)[cell])
    ceiling = network["f_lo"] / 2

    def fall(frequency):
        return abs(tail_gain(network, frequency, highest, currents)[cell]) - reference / math.sqrt(2)

    grid = np.logspace(math.log10(floor), math.log10(ceiling), points)
    values = [fall(frequency) for frequency in grid]
    below = [index for index, value in enumerate(values) if value <= 0]
    if not below:
        raise ModelError(f"IF response falls less than 3 dB up to {ceiling / 1e6:.1f} MHz")
    index = below[0]
    if index == 0:
        raise ModelError("IF response is already 3 dB down at 100 kHz")
    return optimize.brentq(fall, grid[index - 1], grid[index], xtol=1e3, maxiter=100)


def noise_figure_conversion(network, f_if, highest, tail_node, tail_noise, state_pair, state_noise,
                            source_noise, cell=0):
    # DSB noise figure of one cell from the conversion matrix
    # tail_noise[n] is M1's short-circuit noise current density into its tail at n f_LO (source
    # resistor included), folded from n f_LO + f_IF (order n - 1) and n f_LO - f_IF (order -n - 1);
    # state_noise holds the short-circuit IF noise of i(p) - i(n) at each frozen state, equal weights;
    # source_noise is the source's EMF noise density, which reaches the IF from f_LO +- f_IF.
    nodes = network["admittance"].shape[-1]
    if not state_noise:
        raise ModelError("no switching state noise")
    for value in list(tail_noise.values()) + list(state_noise):
        if not (math.isfinite(value) and value >= 0):
            raise ModelError(f"noise density {value!r} is not a noise density")
    if 1 not in tail_noise:
        raise ModelError("no fundamental in the folding of the tail noise")

    def through(order, vector):
        return abs(if_response(network, f_if, highest, order, lambda frequency: vector)[cell]) ** 2

    tail = np.zeros(nodes, dtype=complex)
    tail[tail_node] = 1
    folded = 0.0
    for order, density in tail_noise.items():
        if order + 1 > highest:
            raise ModelError(f"tail noise at harmonic {order} needs {order + 1} sidebands, the matrix has {highest}")
        folded += density * (through(order - 1, tail) + through(-order - 1, tail))
    differential = np.zeros(nodes, dtype=complex)
    differential[state_pair[0]], differential[state_pair[1]] = 1, -1
    # the held pair reads i(p) - i(n), twice a differential current
    direct = float(np.mean(state_noise)) / 4 * through(-1, differential)

    def source(order):
        return abs(if_response(network, f_if, highest, order,
                               lambda frequency: at_frequency(network["grid"], network["rf"], frequency))[cell]) ** 2

    reference = positive("source noise", source_noise) * (source(0) + source(-2))
    return 10 * math.log10((folded + direct) / reference)


def decibels(ratio):
    return 20 * math.log10(positive("ratio", ratio))


def leeson(offset, f_lo, quality, amplitude, resistance, excess, temperature):
    # Single-sideband phase noise by Leeson's formula, above the flicker corner
    # The carrier power is that of the differential amplitude in the tank's parallel resistance.
    carrier = positive("amplitude", amplitude) ** 2 / (2 * positive("resistance", resistance))
    factor = positive("excess noise factor", excess)
    spread = (positive("f_lo", f_lo) / (2 * positive("quality", quality) * positive("offset", offset))) ** 2
    density = 2 * factor * BOLTZMANN * positive("temperature", temperature) / carrier * (1 + spread)
    return 10 * math.log10(density)


def phase_sensitivity(voltages):
    # Impulse sensitivity of the tank's phase at each frozen state
    # The differential tank voltage is taken as its fundamental, V cos(theta), at the states'
    # phases; a charge dq injected at theta moves the phase by -sin(theta) dq / q_max.
    values = np.asarray(voltages, dtype=float)
    fundamental = harmonic(values, 1)
    if abs(fundamental) <= 1e-9 * max(1.0, float(np.max(np.abs(values)))):
        raise ModelError("the tank voltage has no fundamental over the switching states")
    # State k is the middle of its interval.
    return -np.sin(2 * np.pi * (np.arange(len(values)) + 0.5) / len(values) + np.angle(fundamental))


def hajimiri(offset, sensitivity, state_noise, capacitance, amplitude):
    # Single-sideband phase noise in the 1/f^2 region by Hajimiri and Lee's impulse sensitivity
    # state_noise[k] is the noise current density across the tank at state k, so the noise is
    # cyclostationary and each state weighs with its own sensitivity; q_max = C V.
    weights = np.asarray(sensitivity, dtype=float)
    noise = np.asarray(state_noise, dtype=float)
    if len(weights) != len(noise) or len(noise) < 4:
        raise ModelError(f"{len(weights)} sensitivities for {len(noise)} state noise densities")
    if not np.all(np.isfinite(noise)) or np.any(noise < 0):
        raise ModelError("a switching state noise is not a noise density")
    effective = float(np.mean(weights ** 2 * noise))
    positive("effective noise", effective)
    charge = positive("capacitance", capacitance) * positive("amplitude", amplitude)
    return 10 * math.log10(effective / (2 * charge ** 2 * (2 * math.pi * positive("offset", offset)) ** 2))


def tank(frequency, resistance, resonance, quality):
    return resistance / (1 + 2j * quality * (frequency - resonance) / resonance)


def quadrature(tank_i, tank_q, coupling, coupling_phase):
    # Phase and amplitude error of two hard-switched cells locked by coupling transistors
    # Each tank is (R, f_res, Q). Cell I's coupling pair is driven direct from cell Q and cell Q's
    # crossed from cell I, each lagging by coupling_phase; the pair currents are limited, so only
    # their phases follow the tank voltages. Returns (phase error in deg, amplitude ratio Q/I).
    coupling = positive("coupling", coupling)
    lag = cmath.exp(-1j * coupling_phase)

    def currents(error):
        switch_i = 1.0
        switch_q = cmath.exp(-1j * (math.pi / 2 + error))
        return (switch_i - coupling * lag * switch_q, switch_q + coupling * lag * switch_i,
                switch_i, switch_q)

    def mismatch(unknowns):
        frequency, error = unknowns[0] * tank_i[1], unknowns[1]
        current_i, current_q, switch_i, switch_q = currents(error)
        voltage_i = tank(frequency, *tank_i) * current_i
        voltage_q = tank(frequency, *tank_q) * current_q
        return [cmath.phase(voltage_i / switch_i), cmath.phase(voltage_q / switch_q)]

    # Judge the solution by its residual: fsolve reports slow progress once it sits within
    # rounding of an exact solution, which a small detuning reaches in a step or two.
    solution, _, _, message = optimize.fsolve(mismatch, [1.0, 0.0], full_output=True,
                                              xtol=1e-12, maxfev=400)
    if max(abs(value) for value in mismatch(solution)) > 1e-9:
        raise ModelError(f"quadrature lock not found: {' '.join(message.split())}")
    frequency, error = solution[0] * tank_i[1], solution[1]
    if abs(error) > math.pi / 4:
        raise ModelError(f"quadrature solution {math.degrees(error):+.1f} deg off, not a lock")
    current_i, current_q, _, _ = currents(error)
    ratio = abs(tank(frequency, *tank_q) * current_q) / abs(tank(frequency, *tank_i) * current_i)
    return math.degrees(error), ratio


def gain_error(model_db, transistor_db):
    # Magnitude of model less transistors, so that a model too low is judged as one too high
    return abs(model_db - transistor_db)


