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
    values = np.asarray(states, dtype=complex)
    count = len(values)
    if count < 4:
        raise ModelError(f"{count} switching states, at least 4 needed")
    if not np.all(np.isfinite(values)):
        raise ModelError("a switching state holds a value that is not finite")
    index = np.arange(count)
    interval = (1 - np.exp(-2j * np.pi * order / count)) / (2j * np.pi * order)
    return complex(np.sum(values * np.exp(-2j * np.pi * order * index / count)) * interval)


def commutation(states):
    # Share of the tail's RF current that reaches the IF as differential current
    # With RF above the LO, the IF is the product of the RF phasor and X_-1.
    return abs(harmonic(states, -1))


def if_phase(states_i, states_q):
    # Phase of cell Q's IF against cell I's, for RF above the LO
    phase = math.degrees(cmath.phase(harmonic(states_q, -1) / harmonic(states_i, -1)))
    if not 0 < phase < 180:
        raise ModelError(f"IF of Q against I at {phase:+.2f} deg: the cells commutate in the wrong sense")
    return phase


def if_impedance(frequency, resistance, capacitance, shared, f_lo):
    # IF load per side seen by the commutated current, from the LTV analysis of the cell
    # H is the charge-sharing transfer of the thesis; pi/2 H turns it into an impedance that
    # reads R at low frequency once the switching pair shares no charge.
    resistance = positive("resistance", resistance)
    capacitance = positive("capacitance", capacitance)
    f_lo = positive("f_lo", f_lo)
    if not (math.isfinite(shared) and shared >= 0):
        raise ModelError(f"parameter shared is {shared!r}, not a capacitance")
    period = 1 / f_lo
    alpha = capacitance / (capacitance + shared)
    alpha_r = alpha * math.exp(-period / (2 * resistance * capacitance))
    omega_m = 2 * np.pi * np.asarray(frequency, dtype=float)
    omega_0 = 2 * np.pi * f_lo
    transfer = (2 * alpha_r / (np.exp(1j * omega_m * period / 2) - alpha_r) + 1 - 2j / np.pi) \
        / ((omega_0 + omega_m) * (capacitance + shared))
    return np.pi / 2 * transfer


def conversion_gain(frequency, transconductance, commutation_factor, load):
    # Gain from the available source voltage to the differential IF, G_m c |Z_IF|
    positive("transconductance", transconductance)
    positive("commutation", commutation_factor)
    return transconductance * commutation_factor * np.abs(if_impedance(frequency, **load))


def decibels(ratio):
    return 20 * math.log10(positive("ratio", ratio))


def if_pole(load):
    # Frequency at which |Z_IF| falls 3 dB below its value at 100 kHz
    reference = abs(if_impedance(POLE_FLOOR, **load))
    half_lo = load["f_lo"] / 2

    def fall(frequency):
        return abs(if_impedance(frequency, **load)) - reference / math.sqrt(2)

    if fall(half_lo) > 0:
        raise ModelError(f"IF load falls less than 3 dB up to {half_lo / 1e6:.1f} MHz")
    return optimize.brentq(fall, POLE_FLOOR, half_lo, xtol=1.0, maxiter=200)


def noise_figure_dsb(tail_noise, harmonics, source_noise, state_noise):
    # DSB noise figure of one cell from its differential IF current noise
    # tail_noise[n] is the tail's RF noise current density at n f_LO, folded from both sidebands
    # with |X_n|^2 each; state_noise holds the IF noise of the pair and loads at each frozen
    # state, taken with equal weights; the reference is the source's own noise at f_LO +- f_IF.
    if 1 not in harmonics or 1 not in tail_noise:
        raise ModelError("no fundamental in the folding of the tail noise")
    if not state_noise:
        raise ModelError("no switching state noise")
    for order in harmonics:
        if order not in tail_noise:
            raise ModelError(f"no tail noise at harmonic {order}")
        positive(f"tail noise at harmonic {order}", tail_noise[order])
    for value in state_noise:
        if not (math.isfinite(value) and value >= 0):
            raise ModelError(f"switching state noise {value!r} is not a noise density")
    folded = sum(2 * abs(harmonics[order]) ** 2 * tail_noise[order] for order in harmonics)
    direct = float(np.mean(state_noise))
    reference = 2 * abs(harmonics[1]) ** 2 * positive("source noise", source_noise)
    return 10 * math.log10((folded + direct) / reference)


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

    solution, info, status, message = optimize.fsolve(mismatch, [1.0, 0.0], full_output=True,
                                                      xtol=1e-12, maxfev=400)
    if status != 1 or max(abs(value) for value in info["fvec"]) > 1e-9:
        raise ModelError(f"quadrature lock not found: {message.strip()}")
    frequency, error = solution[0] * tank_i[1], solution[1]
    if abs(error) > math.pi / 4:
        raise ModelError(f"quadrature solution {math.degrees(error):+.1f} deg off, not a lock")
    current_i, current_q, _, _ = currents(error)
    ratio = abs(tank(frequency, *tank_q) * current_q) / abs(tank(frequency, *tank_i) * current_i)
    return math.degrees(error), ratio


def gain_error(model_db, transistor_db):
    # Magnitude of model less transistors, so that a model too low is judged as one too high
    return abs(model_db - transistor_db)


def fit_sharing(measured, resistance, capacitance, f_lo):
    # Charge-sharing capacitance that brings |Z_IF| onto the impedances measured in the running
    # receiver, given R and C from the block runs; returns the load and the largest misfit in dB
    if len(measured) < 2:
        raise ModelError(f"{len(measured)} measured IF impedances, at least 2 needed")
    frequencies = np.array(sorted(measured))
    target = np.array([20 * math.log10(positive("measured impedance", abs(measured[f]))) for f in frequencies])

    def misfit(shared):
        load = {"resistance": resistance, "capacitance": capacitance, "shared": shared, "f_lo": f_lo}
        return 20 * np.log10(np.abs(if_impedance(frequencies, **load))) - target

    best = optimize.minimize_scalar(lambda shared: float(np.sum(misfit(shared) ** 2)),
                                    bounds=(0.0, capacitance), method="bounded",
                                    options={"xatol": 1e-18, "maxiter": 200})
    if not best.success:
        raise ModelError(f"charge-sharing fit failed: {best.message}")
    load = {"resistance": resistance, "capacitance": capacitance, "shared": float(best.x), "f_lo": f_lo}
    return load, float(np.max(np.abs(misfit(best.x))))


def commutation_from_run(transimpedance, measured, f_mixed):
    # Commutation factor from a running receiver: the IF voltage per unit RF tail current over the
    # IF impedance at the same frequency, interpolated in log-log between the measured points
    frequencies = np.array(sorted(measured))
    if len(frequencies) < 2 or not frequencies[0] <= f_mixed <= frequencies[-1]:
        raise ModelError(f"tail tone at {f_mixed / 1e6:.3f} MHz lies outside the measured IF impedances")
    magnitudes = np.log([positive("measured impedance", abs(measured[f])) for f in frequencies])
    impedance = math.exp(np.interp(math.log(f_mixed), np.log(frequencies), magnitudes))
    # The differential IF voltage is the per-side impedance times the differential current.
    return positive("transimpedance", transimpedance) / impedance
