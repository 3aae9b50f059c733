# LTV model bench
import math
import os
import sys

import numpy as np

from kagami import blocks, ltv
from kagami.records import MeasurementError, progress, run

# Sidebands w_RF + m w_LO for |m| <= 7 carry the tail noise of the fifth LO harmonic; the gain
# moves by under 0.01 dB from 3 to 7 sidebands a side (doc/model.rst).
HIGHEST = 7
F_SPEC_IF = 1e6
OFFSET = 1e6
PASSIVE_BAND = (0.8, 1.25)
CURVE_POINTS = 41
BOLTZMANN = ltv.BOLTZMANN


def network_of(oscillator_run, matrices, sweep):
    conductance, capacitance = ltv.time_variant(matrices["time_variant"], matrices["f"])
    return {"f_lo": oscillator_run["f_lo"], "grid": sweep["frequency"], "admittance": sweep["admittance"],
            "rf": sweep["rf"], "transfer": sweep["transfer"], "conductance": conductance,
            "capacitance": capacitance}


def node(name):
    return blocks.HELD.index(name)


def phase_zero(frequency, real, imaginary):
    # The one falling zero of the impedance phase, interpolated, and the grid step below it
    phase = np.angle(real + 1j * imaginary)
    crossings = np.nonzero((phase[:-1] > 0) & (phase[1:] <= 0))[0]
    if len(crossings) != 1:
        raise MeasurementError(f"tank sweep from {frequency[0] / 1e6:.1f} to {frequency[-1] / 1e6:.1f} MHz "
                               f"has {len(crossings)} resonances, expected one")
    index = crossings[0]
    share = phase[index] / (phase[index] - phase[index + 1])
    return frequency[index] + share * (frequency[index + 1] - frequency[index]), index, phase


def resonance(frequency, real, imaginary):
    # Zero of the impedance phase, its peak resistance and the quality factor from the 3 dB band
    centre, _, _ = phase_zero(frequency, real, imaginary)
    magnitude = np.abs(real + 1j * imaginary)
    peak = float(np.interp(centre, frequency, magnitude))
    level = peak / math.sqrt(2)
    inside = np.nonzero(magnitude >= level)[0]
    if inside[0] == 0 or inside[-1] == len(frequency) - 1:
        raise MeasurementError(f"tank 3 dB band reaches the end of the sweep ({frequency[0] / 1e6:.1f} to "
                               f"{frequency[-1] / 1e6:.1f} MHz)")

    # place each band edge between its grid points
    def edge(outer, inner):
        share = (level - magnitude[outer]) / (magnitude[inner] - magnitude[outer])
        return frequency[outer] + share * (frequency[inner] - frequency[outer])
    return peak, centre, centre / (edge(inside[-1] + 1, inside[-1]) - edge(inside[0] - 1, inside[0]))


def tank_window(frequency, real, imaginary, bands):
    # Sweep range about the resonance of a coarse sweep, bands 3 dB half-bands either side
    # A parallel tank's phase falls through zero at a slope of -2 Q / f_r, which gives Q.
    centre, index, phase = phase_zero(frequency, real, imaginary)
    quality = -(phase[index + 1] - phase[index]) / (frequency[index + 1] - frequency[index]) * centre / 2
    if not quality > 0.5:
        raise MeasurementError(f"tank resonance at {centre / 1e6:.1f} MHz has a quality of {quality:.2f}")
    half = bands * centre / (2 * quality)
    return centre - half, centre + half


def predict(site):
    # Every block run and the figures that the model gives from them
    op = blocks.operating_point(site)
    code, search = blocks.code_search(site, op)
    margin = blocks.code_margin(search, code)
    progress("model: code search " + ", ".join(f"{f / 1e6:.2f}" for f in search) +
             f" MHz, code {code}, {margin:.2f} MHz from the code boundary")
    oscillator_run = blocks.oscillator(site, op, code)
    f_lo = oscillator_run["f_lo"]
    progress(f"model: oscillator block LO {f_lo / 1e6:.3f} MHz, tank swing {oscillator_run['swing']:.3f} V, "
             f"coupling lag {math.degrees(oscillator_run['coupling_lag']):.1f} deg")
    network = network_of(oscillator_run, blocks.admittances(site, op, oscillator_run),
                         blocks.linear_sweep(site, op, oscillator_run, HIGHEST))
    figures = {"code": code, "code_margin_mhz": margin, "f_lo_mhz": f_lo / 1e6}

    # conversion gain and IF phase
    bench = ltv.receiver_gain(network, blocks.COMPARISON_IF, HIGHEST)
    spec = ltv.receiver_gain(network, F_SPEC_IF, HIGHEST)
    figures["gain_bench_if_db"] = ltv.decibels(min(abs(bench)))
    figures["gain_1mhz_db"] = ltv.decibels(min(abs(spec)))
    figures["iq_if_phase_deg"] = math.degrees(np.angle(bench[1] / bench[0]))
    tails = ltv.at_frequency(network["grid"], network["rf"], f_lo + blocks.COMPARISON_IF)
    figures["transconductance_ms"] = abs(tails[node("taili")]) * 2 * 1e3
    figures["if_pole_mhz"] = min(ltv.if_pole(network, HIGHEST, tails, cell) for cell in (0, 1)) / 1e6
    curve = np.logspace(5, 9, CURVE_POINTS)
    figures["curve"] = (curve, np.array([20 * np.log10(np.abs(ltv.receiver_gain(network, f, HIGHEST)))
                                         for f in curve]))

    # noise figure of cell I
    kelvin = site["temp"] + 273.15
    tail_noise = blocks.tail_noise(site, op, oscillator_run)
    state_noise = blocks.state_noise(site, op, oscillator_run, F_SPEC_IF)
    def noise_figure(states):
        return ltv.noise_figure_conversion(network, F_SPEC_IF, HIGHEST, node("taili"), tail_noise,
                                           (node("tip"), node("tin")), states,
                                           4 * BOLTZMANN * kelvin * blocks.SOURCE_RESISTANCE)
    figures["nf_dsb_db"] = noise_figure(state_noise)
    # share of the IF noise that the pairs and loads give, for the terms that the estimate leaves out
    figures["nf_pairs_share"] = 1 - 10 ** ((noise_figure([0.0] * len(state_noise)) - figures["nf_dsb_db"]) / 10)

    # phase noise of the tank
    tank_noise, passive_noise = blocks.tank_noise(site, op, oscillator_run, OFFSET)
    coarse = blocks.tank(site, op, oscillator_run, f_lo * (1 - blocks.PLACE_SPAN), f_lo * (1 + blocks.PLACE_SPAN),
                         blocks.PLACE_POINTS, "tank_place")
    tank = blocks.tank(site, op, oscillator_run, *tank_window(coarse["frequency"], coarse["zr"], coarse["zi"],
                                                              blocks.TANK_BANDS))
    peak, centre, quality = resonance(tank["frequency"], tank["zr"], tank["zi"])
    thermal = 4 * BOLTZMANN * kelvin / peak
    sensitivity = ltv.phase_sensitivity([state["tip"] - state["tin"] for state in oscillator_run["states"]])
    capacitance = quality / (2 * math.pi * centre * peak)
    figures["pn_dbc_hz"] = ltv.hajimiri(OFFSET, sensitivity, tank_noise, capacitance, oscillator_run["swing"])
    figures["pn_excess_factor"] = 2 * float(np.mean(sensitivity ** 2 * np.asarray(tank_noise))) / thermal
    figures["pn_passive_ratio"] = passive_noise / thermal
    if not PASSIVE_BAND[0] <= figures["pn_passive_ratio"] <= PASSIVE_BAND[1]:
        raise MeasurementError(f"tank noise with the pairs off is {figures['pn_passive_ratio']:.3f} "
                               f"times 4kT/R_p, not the tank's own noise")
    figures["tank_q"] = quality
    figures["tank_resistance_ohm"] = peak

    # quadrature error over the mismatch draw
    currents = oscillator_run["currents"]
    coupling = (currents["ctaili"] + currents["ctailq"]) / (currents["taili"] + currents["tailq"])
    phases, ratios = [], []
    half = blocks.MISMATCH_BANDS * centre / (2 * quality)
    for sample in blocks.mismatch(site, op, oscillator_run, centre - half, centre + half):
        tanks = {cell: resonance(*sample[cell]) for cell in "iq"}
        error, ratio = ltv.quadrature((tanks["i"][0], tanks["i"][1], quality), (tanks["q"][0], tanks["q"][1], quality),
                                      coupling, oscillator_run["coupling_lag"])
        phases.append(abs(error))
        ratios.append(abs(20 * math.log10(ratio)))
    figures["iq_phase_err_deg"] = max(phases)
    figures["iq_amplitude_err_db"] = max(ratios)
    figures["coupling"] = coupling
    progress(f"model: predicts {figures['gain_bench_if_db']:.3f} dB at the bench IF, "
             f"{figures['gain_1mhz_db']:.3f} dB at 1 MHz, IF pole {figures['if_pole_mhz']:.1f} MHz, "
             f"NF {figures['nf_dsb_db']:.2f} dB, phase noise {figures['pn_dbc_hz']:.1f} dBc/Hz")
    return figures, network


def write_curve(folder, curve, transistors):
    frequency, gains = curve
    with open(os.path.join(folder, "model_gain.dat"), "w") as handle:
        handle.write(f"# bench IF {transistors['f_if']:.6g} Hz, transistors I {transistors['gains']['I']:.4f} dB, "
                     f"Q {transistors['gains']['Q']:.4f} dB\n")
        handle.write("frequency gain_i_db gain_q_db\n")
        for row in zip(frequency, gains[:, 0], gains[:, 1]):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def site_of(folder):
    site = blocks.corner()
    if os.path.abspath(folder) != os.path.abspath(site["folder"]):
        raise MeasurementError(f"run folder {folder} is not SIGNOFF_DIR")
    return site


def prediction(folder):
    # The model's figures alone, with no transistor run of the whole receiver (blind predictions)
    try:
        figures, _ = predict(site_of(folder))
    except ltv.ModelError as error:
        raise MeasurementError(str(error)) from None
    figures.pop("curve")
    return figures


def measure(folder):
    site = site_of(folder)
    try:
        figures, network = predict(site)
        # compare with the one whole-receiver transient, at the IF that it shows
        transistors = blocks.comparison(site, figures["f_lo_mhz"] * 1e6, figures["code"])
        model = ltv.receiver_gain(network, transistors["f_if"], HIGHEST)
    except ltv.ModelError as error:
        raise MeasurementError(str(error)) from None
    errors = []
    for index, cell in enumerate("IQ"):
        model_db = ltv.decibels(abs(model[index]))
        errors.append(ltv.gain_error(model_db, transistors["gains"][cell]))
        progress(f"model: cell {cell} model {model_db:.3f} dB, transistors {transistors['gains'][cell]:.3f} dB "
                 f"at {transistors['f_if'] / 1e6:.3f} MHz")
    write_curve(folder, figures.pop("curve"), transistors)
    figures["gain_db"] = ltv.decibels(min(abs(model)))
    figures["gain_transistors_db"] = transistors["gain"]
    figures["bench_if_mhz"] = transistors["f_if"] / 1e6
    figures["comparison_lo_offset_mhz"] = transistors["lo_offset"] / 1e6
    figures["gain_error_db"] = max(errors)
    return figures


if __name__ == "__main__":
    if sys.argv[1:] == ["--predict-only"]:
        sys.exit(run("model", prediction))
    if sys.argv[1:]:
        sys.exit(f"model: unknown arguments {' '.join(sys.argv[1:])}; the one option is --predict-only")
    sys.exit(run("model", measure))
