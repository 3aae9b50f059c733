# LTV model equations and block handling
import math

import numpy as np
import pytest

from kagami import ltv, model
from kagami.records import MeasurementError

F_LO = 2.44e9


def square(count, shift=0):
    # Ideal switching: the whole tail current on one side, then the other
    states = np.array([1.0] * (count // 2) + [-1.0] * (count // 2))
    return np.roll(states, shift)


@pytest.mark.parametrize("count", [16, 64])
def test_square_wave_commutation_is_two_over_pi(count):
    assert ltv.commutation(square(count)) == pytest.approx(2 / math.pi, rel=1e-12)


def test_commutation_scales_with_the_steered_share():
    assert ltv.commutation(0.5 * square(16)) == pytest.approx(1 / math.pi, rel=1e-12)


def test_too_few_states_fail():
    with pytest.raises(ltv.ModelError):
        ltv.commutation([1, -1])


def test_quadrature_cells_give_ninety_degrees():
    cell_i = square(16)
    cell_q = square(16, shift=4)
    assert ltv.if_phase(cell_i, cell_q) == pytest.approx(90, abs=1e-9)


def test_swapped_cells_fail():
    cell_i = square(16)
    cell_q = square(16, shift=4)
    with pytest.raises(ltv.ModelError, match="wrong sense"):
        ltv.if_phase(cell_q, cell_i)


def test_single_pole_load_gives_its_pole_and_three_db_there():
    # R C far above the LO period: charge sharing and sampling leave a plain RC
    load = {"resistance": 200.0, "capacitance": 50e-12, "shared": 0.0, "f_lo": F_LO}
    pole = ltv.if_pole(load)
    assert pole == pytest.approx(1 / (2 * math.pi * 200 * 50e-12), rel=0.01)
    fall = abs(ltv.if_impedance(pole, **load)) / abs(ltv.if_impedance(ltv.POLE_FLOOR, **load))
    assert 20 * math.log10(fall) == pytest.approx(-3.0103, abs=1e-3)
    assert abs(ltv.if_impedance(ltv.POLE_FLOOR, **load)) == pytest.approx(200, rel=0.01)


def test_charge_sharing_lowers_gain_and_raises_the_pole():
    plain = {"resistance": 200.0, "capacitance": 5e-12, "shared": 0.0, "f_lo": F_LO}
    shared = dict(plain, shared=0.2e-12)
    assert abs(ltv.if_impedance(1e6, **shared)) < abs(ltv.if_impedance(1e6, **plain))
    assert ltv.if_pole(shared) > ltv.if_pole(plain)


def test_thesis_pole_for_small_charge_sharing():
    # f_3dB = f0 (1 - alpha_R) / pi of the thesis, for alpha_R near 1
    load = {"resistance": 1000.0, "capacitance": 20e-12, "shared": 0.1e-12, "f_lo": F_LO}
    alpha_r = 20 / 20.1 * math.exp(-1 / F_LO / (2 * 1000 * 20e-12))
    assert ltv.if_pole(load) == pytest.approx(F_LO * (1 - alpha_r) / math.pi, rel=0.02)


def test_factor_of_two_in_transconductance_is_caught():
    load = {"resistance": 180.0, "capacitance": 6e-12, "shared": 0.02e-12, "f_lo": F_LO}
    right = ltv.decibels(ltv.conversion_gain(20e6, 40e-3, 0.57, load))
    wrong = ltv.decibels(ltv.conversion_gain(20e6, 80e-3, 0.57, load))
    assert wrong - right == pytest.approx(6.0206, abs=1e-4)
    assert ltv.gain_error(wrong, right) > 1


def test_gain_error_is_a_magnitude_in_both_orders():
    assert ltv.gain_error(16.2, 17.0) == pytest.approx(0.8)
    assert ltv.gain_error(17.0, 16.2) == pytest.approx(0.8)


def test_missing_parameter_fails():
    with pytest.raises(ltv.ModelError):
        ltv.if_impedance(1e6, resistance=200.0, capacitance=None, shared=0.0, f_lo=F_LO)
    with pytest.raises(ltv.ModelError):
        ltv.conversion_gain(1e6, 0.0, 0.6, {"resistance": 200.0, "capacitance": 5e-12,
                                             "shared": 0.0, "f_lo": F_LO})


def test_leeson_figure():
    # 1 V across 500 ohm is 1 mW; F = 2 at 300 K, Q 10, 1 MHz from 2.4 GHz
    expected = 10 * math.log10(2 * 2 * 1.380649e-23 * 300 / 1e-3 * (1 + (2.4e9 / (2 * 10 * 1e6)) ** 2))
    assert expected == pytest.approx(-126.22, abs=0.01)
    assert ltv.leeson(1e6, 2.4e9, 10, 1.0, 500, 2, 300) == pytest.approx(expected, abs=1e-9)


def test_leeson_gains_six_db_for_twice_the_quality():
    low = ltv.leeson(1e6, 2.4e9, 5, 1.0, 500, 2, 300)
    high = ltv.leeson(1e6, 2.4e9, 10, 1.0, 500, 2, 300)
    assert low - high == pytest.approx(6.02, abs=0.01)


def test_noiseless_mixer_has_zero_noise_figure():
    source = 1e-22
    harmonics = {1: 2 / math.pi}
    assert ltv.noise_figure_dsb({1: source}, harmonics, source, [0.0]) == pytest.approx(0, abs=1e-12)


def test_doubled_tail_noise_adds_three_db():
    source = 1e-22
    harmonics = {1: 2 / math.pi}
    assert ltv.noise_figure_dsb({1: 2 * source}, harmonics, source, [0.0]) == \
        pytest.approx(10 * math.log10(2), abs=1e-12)


def test_state_noise_is_averaged_with_equal_weights():
    source = 1e-22
    harmonics = {1: 2 / math.pi}
    reference = 2 * (2 / math.pi) ** 2 * source
    states = [0.0, 2 * reference]
    assert ltv.noise_figure_dsb({1: source}, harmonics, source, states) == \
        pytest.approx(10 * math.log10(2), abs=1e-12)


def test_noise_without_a_harmonic_fails():
    with pytest.raises(ltv.ModelError):
        ltv.noise_figure_dsb({1: 1e-22}, {1: 0.6, 3: 0.2}, 1e-22, [0.0])
    with pytest.raises(ltv.ModelError):
        ltv.noise_figure_dsb({1: 1e-22}, {1: 0.6}, 1e-22, [])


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
    path = model.mismatch_header({"header": str(header), "folder": str(tmp_path)})
    text = open(path).read()
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text and "cap_wcs_mismatch" in text
    assert "cornerMOShv.lib mos_ss\n" in text


def test_mismatch_header_without_its_sections_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n.temp 27\n")
    with pytest.raises(MeasurementError):
        model.mismatch_header({"header": str(header), "folder": str(tmp_path)})


def test_failed_block_run_fails(tmp_path):
    site = {"folder": str(tmp_path)}
    with pytest.raises(MeasurementError, match="failed"):
        model.simulate("broken", "* broken block\nr1 a 0 1k\n.control\nnosuchcommand\n.endc\n", site)


def test_block_run_that_works_passes(tmp_path):
    site = {"folder": str(tmp_path)}
    folder = model.simulate("divider", "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n"
                            ".control\nop\necho \"half = $&v(b)\" > half.txt\n.endc\n", site)
    assert open(f"{folder}/half.txt").read().split("=")[1].strip().startswith("0.5")


def test_missing_corner_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasurementError, match="not set"):
        model.corner()


def test_charge_sharing_fit_recovers_a_known_capacitance():
    truth = {"resistance": 190.0, "capacitance": 6e-12, "shared": 0.15e-12, "f_lo": F_LO}
    measured = {f: complex(ltv.if_impedance(f, **truth)) for f in (20e6, 50e6, 100e6)}
    load, misfit = ltv.fit_sharing(measured, 190.0, 6e-12, F_LO)
    assert load["shared"] == pytest.approx(0.15e-12, rel=1e-3)
    assert misfit < 1e-3


def test_charge_sharing_fit_needs_two_points():
    with pytest.raises(ltv.ModelError):
        ltv.fit_sharing({20e6: 150 + 0j}, 190.0, 6e-12, F_LO)


def test_commutation_from_a_running_receiver():
    # 100 ohm of differential IF per unit tail current over 200 ohm a side is a half
    measured = {20e6: 200 + 0j, 40e6: 200 + 0j}
    assert ltv.commutation_from_run(100.0, measured, 30e6) == pytest.approx(0.5)


def test_commutation_interpolates_the_impedance_in_log_log():
    measured = {20e6: 100 + 0j, 80e6: 400 + 0j}
    assert ltv.commutation_from_run(200.0, measured, 40e6) == pytest.approx(1.0)


def test_commutation_outside_the_measured_band_fails():
    with pytest.raises(ltv.ModelError):
        ltv.commutation_from_run(100.0, {20e6: 200 + 0j, 40e6: 200 + 0j}, 50e6)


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
