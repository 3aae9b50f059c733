# LTV model equations and block handling
import math

import numpy as np
import pytest

from kagami import blocks, ltv, model
from kagami.records import MeasurementError

F_LO = 2.44e9


def square(count, shift=0):
    # Ideal switching: the whole tail current on one side, then the other
    states = np.array([1.0] * (count // 2) + [-1.0] * (count // 2))
    return np.roll(states, shift)


@pytest.mark.parametrize("count", [16, 64])
def test_square_wave_harmonic_is_two_over_pi(count):
    assert abs(ltv.harmonic(square(count), -1)) == pytest.approx(2 / math.pi, rel=1e-12)


def test_staircase_order_zero_is_the_mean_of_matrices():
    states = np.arange(32, dtype=float).reshape(8, 2, 2)
    assert ltv.staircase(states, 0) == pytest.approx(states.mean(axis=0))


def test_too_few_states_fail():
    with pytest.raises(ltv.ModelError):
        ltv.harmonic([1, -1])


def switching_network(count, conductance, tail_capacitance, load, share=None):
    # A tail node t feeding drains p and n through a pair whose transconductance steers between them
    # Each device draws g (v_gate - v_tail) from its drain, gates held, so row t holds g_a + g_b
    # and rows p and n hold -g_a and -g_b. Each drain returns to ground through its load.
    share = square(count) if share is None else share
    g_a = conductance * (1 + share) / 2
    g_b = conductance * (1 - share) / 2
    varying = np.zeros((count, 3, 3))
    varying[:, 0, 0] = g_a + g_b
    varying[:, 1, 0] = -g_a
    varying[:, 2, 0] = -g_b

    def linear(frequency):
        omega = 2 * math.pi * frequency
        return np.diag([1j * omega * tail_capacitance, load(omega), load(omega)])
    return varying, linear


def solve(varying, linear, f_rf, f_lo, highest, capacitance=None):
    orders, omegas = ltv.sidebands(f_rf, f_lo, highest)
    matrices = np.array([linear(omega / (2 * math.pi)) for omega in omegas])
    sources = np.zeros((len(omegas), 3), dtype=complex)
    sources[highest, 0] = 1
    capacitance = np.zeros_like(varying) if capacitance is None else capacitance
    return ltv.conversion_solve(matrices, varying, capacitance, omegas, sources)


def test_ideal_switching_without_tail_capacitance_gives_two_over_pi():
    # A 1 A tail current commutated into 1 S loads gives 2/pi of IF voltage
    varying, linear = switching_network(32, 10e-3, 0.0, lambda omega: 1.0)
    voltages = solve(varying, linear, F_LO + 20e6, F_LO, 5)
    assert abs(voltages[4, 1] - voltages[4, 2]) == pytest.approx(2 / math.pi, rel=1e-9)


def test_tail_capacitance_loss_has_its_closed_form():
    # With the pair's conductance constant the tail voltage holds only the RF, so the IF falls
    # by |1 + j w_RF C_t / g|
    conductance, capacitance, f_rf = 10e-3, 600e-15, F_LO + 20e6
    varying, linear = switching_network(32, conductance, capacitance, lambda omega: 1.0)
    voltages = solve(varying, linear, f_rf, F_LO, 5)
    expected = 2 / math.pi / abs(1 + 2j * math.pi * f_rf * capacitance / conductance)
    assert abs(voltages[4, 1] - voltages[4, 2]) == pytest.approx(expected, rel=1e-9)
    assert expected < 0.9 * 2 / math.pi


def test_time_invariant_network_reduces_to_its_plain_transfer():
    # A balanced pair that never switches: the RF goes straight to both drains
    count, conductance, capacitance, f_rf = 32, 10e-3, 200e-15, F_LO + 20e6
    varying, linear = switching_network(count, conductance, capacitance, lambda omega: 0.02 + 1j * omega * 1e-12,
                                        share=np.zeros(count))
    voltages = solve(varying, linear, f_rf, F_LO, 3)
    omega = 2 * math.pi * f_rf
    tail = 1 / (conductance + 1j * omega * capacitance)
    drain = conductance / 2 * tail / (0.02 + 1j * omega * 1e-12)
    assert voltages[3, 0] == pytest.approx(tail, rel=1e-9)
    assert voltages[3, 1] == pytest.approx(drain, rel=1e-9)
    assert np.max(np.abs(np.delete(voltages, 3, axis=0))) < 1e-12


def test_time_variant_capacitance_charges_at_the_output_sideband():
    # A steering capacitance from tail to drain p carries d/dt (C(t) v): at the IF its current is
    # j w_IF C_-1 V_RF, not j w_RF, so the change of the IF voltage is w_IF (2/pi) C / g
    count, conductance, charge_step, f_if = 32, 10e-3, 1e-15, 20e6
    varying, linear = switching_network(count, conductance, 0.0, lambda omega: 1.0)
    charge = np.zeros_like(varying)
    charge[:, 1, 0] = -charge_step * square(count)
    plain = solve(varying, linear, F_LO + f_if, F_LO, 5)
    loaded = solve(varying, linear, F_LO + f_if, F_LO, 5, capacitance=charge)
    expected = 2 * math.pi * f_if * charge_step * (2 / math.pi) / conductance
    assert abs(loaded[4, 1] - plain[4, 1]) == pytest.approx(expected, rel=1e-6)


def test_wrong_harmonic_count_fails():
    varying, linear = switching_network(16, 10e-3, 0.0, lambda omega: 1.0)
    with pytest.raises(ltv.ModelError, match="harmonics"):
        solve(varying, linear, F_LO + 20e6, F_LO, 5)
    omegas = ltv.sidebands(F_LO + 20e6, F_LO, 2)[1][:4]
    with pytest.raises(ltv.ModelError, match="odd count"):
        ltv.conversion_solve(np.zeros((4, 3, 3)), varying, np.zeros_like(varying), omegas, np.zeros((4, 3)))


def test_singular_matrix_fails():
    # No conductance anywhere: nothing sets the node voltages
    varying = np.zeros((32, 3, 3))
    with pytest.raises(ltv.ModelError, match="singular"):
        solve(varying, lambda frequency: np.zeros((3, 3)), F_LO + 20e6, F_LO, 3)


def synthetic_network(count=32, transconductance=20e-3, resistance=200.0, capacitance=5e-12, grid=None):
    # Swept form of the switching network, with R C loads on the drains and an RF source that
    # drives transconductance amperes into the tail per volt of EMF
    varying, linear = switching_network(count, 10e-3, 0.0,
                                        lambda omega: 1 / resistance + 1j * omega * capacitance)
    grid = np.logspace(4, 10.5, 4001) if grid is None else grid
    admittance = np.array([linear(frequency) for frequency in grid])
    transfer = np.zeros((len(grid), 2, 3), dtype=complex)
    transfer[:, 0, 1], transfer[:, 0, 2] = 1, -1
    transfer[:, 1, 1], transfer[:, 1, 2] = 1, -1
    rf = np.zeros((len(grid), 3), dtype=complex)
    rf[:, 0] = transconductance
    return {"f_lo": F_LO, "grid": grid, "admittance": admittance, "rf": rf, "transfer": transfer,
            "conductance": varying, "capacitance": np.zeros_like(varying)}


def test_receiver_gain_is_two_over_pi_gm_r_at_low_if():
    network = synthetic_network()
    gain = ltv.receiver_gain(network, 1e6, 5)
    # 20 mA per EMF volt is 40 mA per available volt
    assert abs(gain[0]) == pytest.approx(2 / math.pi * 40e-3 * 200, rel=1e-3)


def test_factor_of_two_in_transconductance_is_caught():
    right = ltv.decibels(abs(ltv.receiver_gain(synthetic_network(), 20e6, 5)[0]))
    wrong = ltv.decibels(abs(ltv.receiver_gain(synthetic_network(transconductance=40e-3), 20e6, 5)[0]))
    assert wrong - right == pytest.approx(6.0206, abs=1e-4)
    assert ltv.gain_error(wrong, right) > 1


def test_if_pole_of_an_rc_load():
    network = synthetic_network(resistance=200.0, capacitance=5e-12)
    pole = ltv.if_pole(network, 5, np.array([1, 0, 0], dtype=complex))
    assert pole == pytest.approx(1 / (2 * math.pi * 200 * 5e-12), rel=0.01)


def test_if_pole_beyond_half_the_lo_fails():
    network = synthetic_network(resistance=200.0, capacitance=1e-15)
    with pytest.raises(ltv.ModelError, match="less than 3 dB"):
        ltv.if_pole(network, 5, np.array([1, 0, 0], dtype=complex))


def test_sweep_outside_its_range_fails():
    network = synthetic_network(grid=np.logspace(6, 10, 400))
    with pytest.raises(ltv.ModelError, match="outside the sweep"):
        ltv.receiver_gain(network, 1e5, 3)


def test_negative_frequency_is_the_conjugate():
    grid = np.array([1.0, 10.0])
    values = np.array([1 + 2j, 3 + 4j])
    assert ltv.at_frequency(grid, values, -1.0) == pytest.approx(1 - 2j)
    assert ltv.at_frequency(grid, values, math.sqrt(10)) == pytest.approx(2 + 3j)


def source_noise_only(network, factor=1.0, states=(0.0,)):
    # Tail noise that is the source's own EMF noise carried by the transconductance
    source = 1e-18
    tail = {1: factor * source * 20e-3 ** 2}
    return ltv.noise_figure_conversion(network, 1e6, 5, 0, tail, (1, 2), list(states), source)


def test_noiseless_mixer_has_zero_noise_figure():
    assert source_noise_only(synthetic_network()) == pytest.approx(0, abs=1e-6)


def test_doubled_tail_noise_adds_three_db():
    assert source_noise_only(synthetic_network(), factor=2) == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_state_noise_is_averaged_with_equal_weights():
    # At 1 MHz the IF voltage per unit differential current is 2 R; the pair reads twice the current
    network = synthetic_network()
    reference = 1e-18 * 20e-3 ** 2 * 2 * (2 / math.pi * 200) ** 2
    state = 2 * reference / (2 * 200) ** 2 * 4
    assert source_noise_only(network, states=(0.0, state)) == pytest.approx(10 * math.log10(2), abs=0.01)


def test_noise_without_a_fundamental_or_a_state_fails():
    network = synthetic_network()
    with pytest.raises(ltv.ModelError):
        ltv.noise_figure_conversion(network, 1e6, 5, 0, {3: 1e-22}, (1, 2), [0.0], 1e-18)
    with pytest.raises(ltv.ModelError):
        ltv.noise_figure_conversion(network, 1e6, 5, 0, {1: 1e-22}, (1, 2), [], 1e-18)
    with pytest.raises(ltv.ModelError, match="sidebands"):
        ltv.noise_figure_conversion(network, 1e6, 3, 0, {1: 1e-22, 5: 1e-22}, (1, 2), [0.0], 1e-18)


def test_gain_error_is_a_magnitude_in_both_orders():
    assert ltv.gain_error(16.2, 17.0) == pytest.approx(0.8)
    assert ltv.gain_error(17.0, 16.2) == pytest.approx(0.8)




def test_leeson_figure():
    # 1 V across 500 ohm is 1 mW; F = 2 at 300 K, Q 10, 1 MHz from 2.4 GHz
    expected = 10 * math.log10(2 * 2 * 1.380649e-23 * 300 / 1e-3 * (1 + (2.4e9 / (2 * 10 * 1e6)) ** 2))
    assert expected == pytest.approx(-126.22, abs=0.01)
    assert ltv.leeson(1e6, 2.4e9, 10, 1.0, 500, 2, 300) == pytest.approx(expected, abs=1e-9)


def test_leeson_gains_six_db_for_twice_the_quality():
    low = ltv.leeson(1e6, 2.4e9, 5, 1.0, 500, 2, 300)
    high = ltv.leeson(1e6, 2.4e9, 10, 1.0, 500, 2, 300)
    assert low - high == pytest.approx(6.02, abs=0.01)










def test_matched_tanks_lock_in_quadrature():
    tank = (500.0, F_LO, 7.0)
    error, ratio = ltv.quadrature(tank, tank, 0.12, math.radians(60))
    assert error == pytest.approx(0, abs=1e-9)
    assert ratio == pytest.approx(1, abs=1e-9)


def test_detuning_moves_the_phase_both_ways():
    tank = (500.0, F_LO, 7.0)
    higher = (500.0, F_LO * (1 + 4e-4), 7.0)
    lower = (500.0, F_LO * (1 - 4e-4), 7.0)
    up, _ = ltv.quadrature(tank, higher, 0.12, math.radians(60))
    down, _ = ltv.quadrature(tank, lower, 0.12, math.radians(60))
    assert up == pytest.approx(-down, rel=0.05)
    assert abs(up) > 0.5


def test_small_detuning_is_solved():
    # A drawn receiver at fast and hot whose tanks lie 0.3e-4 apart stopped the solver on slow progress
    tank_i = (534.8390914636362, 2379924426.986131, 7.118126480942875)
    tank_q = (534.6409495191674, 2379996022.282542, 7.118126480942875)
    error, ratio = ltv.quadrature(tank_i, tank_q, 0.13487979014301957, 1.0569657115468374)
    assert error == pytest.approx(-0.1134, abs=0.001)
    assert ratio == pytest.approx(1, abs=1e-3)


def test_stronger_coupling_holds_the_phase_closer():
    tank = (500.0, F_LO, 7.0)
    detuned = (500.0, F_LO * (1 + 4e-4), 7.0)
    weak, _ = ltv.quadrature(tank, detuned, 0.06, math.radians(60))
    strong, _ = ltv.quadrature(tank, detuned, 0.24, math.radians(60))
    assert abs(strong) < abs(weak)


def test_resonance_of_a_parallel_tank():
    frequency = np.linspace(2.2e9, 2.7e9, 2001)
    impedance = ltv.tank(frequency, 500.0, 2.45e9, 7.0)
    peak, centre, quality = model.resonance(frequency, impedance.real, impedance.imag)
    assert centre == pytest.approx(2.45e9, rel=1e-6)
    assert peak == pytest.approx(500, rel=1e-4)
    assert quality == pytest.approx(7.0, rel=0.01)


def test_resonance_outside_the_sweep_fails():
    frequency = np.linspace(2.2e9, 2.3e9, 201)
    impedance = ltv.tank(frequency, 500.0, 2.45e9, 7.0)
    with pytest.raises(MeasurementError):
        model.resonance(frequency, impedance.real, impedance.imag)


def test_mismatch_header_draws_three_sections(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n"
                      ".lib /kit/cornerRES.lib res_wcs\n.lib /kit/cornerCAP.lib cap_wcs\n.temp -20\n")
    path = blocks.mismatch_header({"header": str(header), "folder": str(tmp_path)})
    text = open(path).read()
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text and "cap_wcs_mismatch" in text
    assert "cornerMOShv.lib mos_ss\n" in text


def test_mismatch_header_without_its_sections_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n.temp 27\n")
    with pytest.raises(MeasurementError):
        blocks.mismatch_header({"header": str(header), "folder": str(tmp_path)})


def test_failed_block_run_fails(tmp_path):
    site = {"folder": str(tmp_path)}
    with pytest.raises(MeasurementError, match="failed"):
        blocks.simulate("broken", "* broken block\nr1 a 0 1k\n.control\nnosuchcommand\n.endc\n", site)


def test_block_run_that_works_passes(tmp_path):
    site = {"folder": str(tmp_path)}
    folder = blocks.simulate("divider", "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n"
                            ".control\nop\necho \"half = $&v(b)\" > half.txt\n.endc\n", site)
    assert open(f"{folder}/half.txt").read().split("=")[1].strip().startswith("0.5")


def test_missing_corner_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasurementError, match="not set"):
        blocks.corner()












def test_phase_sensitivity_of_a_cosine_is_minus_sine():
    count = 16
    phases = 2 * math.pi * (np.arange(count) + 0.5) / count + 0.3
    sensitivity = ltv.phase_sensitivity(0.6 * np.cos(phases))
    assert sensitivity == pytest.approx(-np.sin(phases), abs=1e-12)


def test_phase_sensitivity_fails_without_a_fundamental():
    with pytest.raises(ltv.ModelError):
        ltv.phase_sensitivity([0.2] * 16)
    with pytest.raises(ltv.ModelError):
        ltv.phase_sensitivity([0.1, float("nan"), 0.2, 0.3])


def test_hajimiri_with_the_tank_noise_alone_gives_leeson():
    # A tank of R 500 ohm, Q 10 at 2.4 GHz, 1 V, with only its own noise (F = 1)
    kelvin, resistance, quality, f_lo = 300.0, 500.0, 10.0, 2.4e9
    capacitance = quality / (2 * math.pi * f_lo * resistance)
    sensitivity = ltv.phase_sensitivity(np.cos(2 * math.pi * np.arange(16) / 16))
    noise = [4 * ltv.BOLTZMANN * kelvin / resistance] * 16
    figure = ltv.hajimiri(1e6, sensitivity, noise, capacitance, 1.0)
    assert figure == pytest.approx(ltv.leeson(1e6, f_lo, quality, 1.0, resistance, 1, kelvin), abs=1e-3)


def test_hajimiri_weighs_noise_at_the_crossings():
    # The same mean noise, all of it at the two crossings, reads 3 dB above stationary noise
    count = 16
    sensitivity = ltv.phase_sensitivity(np.cos(2 * math.pi * np.arange(count) / count))
    stationary = [1e-22] * count
    crossings = [8e-22 if index in (4, 12) else 0.0 for index in range(count)]
    rise = ltv.hajimiri(1e6, sensitivity, crossings, 1e-12, 1.0) - \
        ltv.hajimiri(1e6, sensitivity, stationary, 1e-12, 1.0)
    assert rise == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_hajimiri_fails_on_garbled_noise():
    sensitivity = ltv.phase_sensitivity(np.cos(2 * math.pi * np.arange(16) / 16))
    with pytest.raises(ltv.ModelError):
        ltv.hajimiri(1e6, sensitivity, [1e-22] * 15, 1e-12, 1.0)
    with pytest.raises(ltv.ModelError):
        ltv.hajimiri(1e6, sensitivity, [-1e-22] * 16, 1e-12, 1.0)
    with pytest.raises(ltv.ModelError):
        ltv.hajimiri(1e6, sensitivity, [1e-22] * 16, 0.0, 1.0)


def test_code_search_keeps_the_code_nearest_the_target():
    frequencies = [2.56e9, 2.50e9, 2.448e9, 2.401e9, 2.354e9, 2.31e9, 2.27e9, 2.24e9]
    assert blocks.choose_code(frequencies) == 2
    assert blocks.choose_code(frequencies[::-1]) == 5


def test_code_search_with_a_missing_code_fails():
    with pytest.raises(MeasurementError):
        blocks.choose_code([2.44e9] * 7)
    with pytest.raises(MeasurementError):
        blocks.choose_code([2.44e9] * 7 + [0.0])


def test_tank_window_from_the_phase_slope():
    # A coarse grid of 1 percent steps still gives Q within a percent, so the window is two half-bands a side
    frequency = np.linspace(0.65 * F_LO, 1.35 * F_LO, 71)
    impedance = ltv.tank(frequency, 500.0, 2.52e9, 6.7)
    low, high = model.tank_window(frequency, impedance.real, impedance.imag, 2.0)
    assert (low + high) / 2 == pytest.approx(2.52e9, rel=1e-4)
    assert (high - low) / 2 == pytest.approx(2 * 2.52e9 / (2 * 6.7), rel=0.01)


def test_tank_window_fails_without_a_resonance_in_the_coarse_sweep():
    frequency = np.linspace(0.65 * F_LO, 1.35 * F_LO, 71)
    impedance = ltv.tank(frequency, 500.0, 3.5e9, 6.7)
    with pytest.raises(MeasurementError, match="0 resonances"):
        model.tank_window(frequency, impedance.real, impedance.imag, 2.0)


def test_resonance_band_edges_are_interpolated():
    # On a grid of a hundredth of the band the edges still give Q to a part in a thousand
    frequency = np.linspace(2.2e9, 2.8e9, 173)
    impedance = ltv.tank(frequency, 500.0, 2.45e9, 7.0)
    assert model.resonance(frequency, impedance.real, impedance.imag)[2] == pytest.approx(7.0, rel=1e-3)
