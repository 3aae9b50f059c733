# Size of two terms that the model leaves out
import math
import os
import sys

import numpy as np

from kagami import blocks, ltv, model, spectra
from kagami.records import MeasurementError, progress, read_wave, run

IF_NETS = ("ifip", "ifin", "ifqp", "ifqn")
# A first step of the held gate bias, from which the IF common mode's slope is read
BIAS_STEP = -3e-3


def state_rf_currents(site, op, oscillator_run, f_rf):
    # The RF source's short-circuit current into every held net with the nets held at each state
    states = oscillator_run["states"]
    text = blocks.prelude("model study: RF currents at each frozen state", site)
    text += blocks.supplies(oscillator_run["code"])
    text += blocks.receiver_instance(op, held=states[0], rf_ac=True)
    columns, names = blocks.current_columns()
    text += blocks.CONTROL.replace("set wr_vecnames\n", "") + "set appendwrite\noption noopiter\n"
    for state in states:
        text += blocks.state_alters(state)
        text += f"ac lin 1 {f_rf:.9g} {f_rf:.9g}\n" + columns + f"wrdata rf_states.dat {' '.join(names)}\n"
        text += "destroy all\n"
    folder = blocks.simulate("rf_states", text + ".endc\n", site)
    data = blocks.read_rows(os.path.join(folder, "rf_states.dat"), 1 + 2 * len(blocks.HELD))
    if data.shape[0] != len(states):
        raise MeasurementError(f"{folder}: {data.shape[0]} rows, expected {len(states)}")
    return -(data[:, 1::2] + 1j * data[:, 2::2])


def modulated_gain(network, currents, f_if):
    # Gain with the RF currents of every state as sources at every sideband, and with their mean alone
    def gain(orders):
        def drive(order, frequency):
            return ltv.staircase(currents, order) if order in orders else np.zeros(currents.shape[1], dtype=complex)
        voltages, frequencies = ltv.sideband_response(network, network["f_lo"] + f_if, model.HIGHEST, drive)
        return ltv.decibels(min(abs(2 * ltv.if_output(network, voltages, frequencies))))
    return gain(range(-model.HIGHEST, model.HIGHEST + 1)), gain((0,))


def network_at(site, op, code):
    oscillator_run = blocks.oscillator(site, op, code)
    network = model.network_of(oscillator_run, blocks.admittances(site, op, oscillator_run),
                               blocks.linear_sweep(site, op, oscillator_run, model.HIGHEST))
    common = float(np.mean([oscillator_run["means"][net] for net in IF_NETS]))
    return oscillator_run, network, common


def shifted(op, step):
    return dict(op, **{name: op[name] + step for name in ("gi", "gq", "bi", "bq")})


def measure(folder):
    site = blocks.corner()
    op = blocks.operating_point(site)
    code, search = blocks.code_search(site, op)
    oscillator_run, network, common = network_at(site, op, code)
    f_if = blocks.COMPARISON_IF
    gain = ltv.decibels(min(abs(ltv.receiver_gain(network, f_if, model.HIGHEST))))
    progress(f"terms: model {gain:.3f} dB at {f_if / 1e6:.0f} MHz, block IF common mode {common:.5f} V")

    # M1's RF current as each state leaves it
    currents = state_rf_currents(site, op, oscillator_run, network["f_lo"] + f_if)
    tail = currents[:, blocks.HELD.index("taili")]
    swing = (np.max(np.abs(tail)) - np.min(np.abs(tail))) / np.mean(np.abs(tail))
    modulated, mean_only = modulated_gain(network, currents, f_if)
    progress(f"terms: M1's RF current into taili spans {swing * 100:.2f} percent of its mean over the states; "
             f"gain {modulated:.3f} dB with every sideband, {mean_only:.3f} dB with the mean alone")

    # the IF common mode of the running receiver, from the comparison run
    transistors = blocks.comparison(site, oscillator_run["f_lo"], code)
    wave = read_wave(os.path.join(site["folder"], "comparison", "comparison.dat"), ("time",) + IF_NETS)
    receiver = float(np.mean([spectra.mean(wave["time"], wave[net], transistors["start"], transistors["stop"])
                              for net in IF_NETS]))

    # gate bias that puts the oscillator block's common mode where the running receiver holds it
    first = network_at(site, shifted(op, BIAS_STEP), code)[2]
    slope = (first - common) / BIAS_STEP
    if not slope < 0:
        raise MeasurementError(f"the block's IF common mode moves by {slope:+.3f} V/V with the gate bias")
    step = (receiver - common) / slope
    matched_run, matched_network, matched = network_at(site, shifted(op, step), code)
    matched_gain = ltv.decibels(min(abs(ltv.receiver_gain(matched_network, f_if, model.HIGHEST))))
    progress(f"terms: receiver common mode {receiver:.5f} V; gate bias {step * 1e3:+.2f} mV puts the block "
             f"at {matched:.5f} V and reads {matched_gain:.3f} dB")
    return {"code": code, "gain_model_db": gain, "gain_modulated_db": modulated, "gain_mean_rf_db": mean_only,
            "gm_term_db": modulated - mean_only, "rf_mean_against_off_db": mean_only - gain,
            "rf_swing_pct": swing * 100, "block_cm_v": common, "receiver_cm_v": receiver,
            "bias_step_mv": step * 1e3, "matched_cm_v": matched, "gain_matched_db": matched_gain,
            "cm_term_db": gain - matched_gain,
            "m1_current_ma": matched_run["currents"]["taili"] * 1e3,
            "m1_current_model_ma": oscillator_run["currents"]["taili"] * 1e3,
            "gain_transistors_db": transistors["gain"], "bench_if_mhz": transistors["f_if"] / 1e6,
            "gain_model_at_bench_if_db": ltv.decibels(min(abs(ltv.receiver_gain(network, transistors["f_if"],
                                                                              model.HIGHEST))))}


if __name__ == "__main__":
    sys.exit(run("model_terms", measure))
