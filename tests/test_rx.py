# Receiver main bench tests
import math
import os

import numpy as np
import pytest

import synthetic
from kagami import rx
from kagami.records import MeasurementError
from synthetic import (F_LO, F_RF, V_AVAIL, parse_figures, receiver, run_module, rx_main_scalars,
                       search_readings, search_scalars, time_grid, write_scalars, write_wave)

STOP = 160e-9
TWO_OVER_PI_DB = 20 * math.log10(2 / math.pi)
STRESS_LEVEL = 0.6


def stress_columns(stop, peaks=None):
    # Every node at 0.6 V, vdd at 1.2 V, and the named nodes with a sine of the given peak about 0.6 V
    time = np.linspace(0.0, stop, 2001)
    columns = {"time": time}
    for node in rx.stress_nodes():
        columns[node] = np.full_like(time, 1.2 if node == "vdd" else STRESS_LEVEL)
    for node, peak in (peaks or {}).items():
        columns[node] = STRESS_LEVEL + peak * np.sin(2 * np.pi * 2.44e9 * time + 0.3)
    return columns


def write_rx(folder, columns, scalars=None, search=None, peaks=None):
    synthetic.write_rx(folder, columns, scalars or rx_main_scalars(t_stop=columns["time"][-1]), search)
    write_wave(os.path.join(folder, rx.STRESS_FILE), stress_columns(columns["time"][-1], peaks))


def rx_case(folder, stop=STOP, uniform=False, scalars=None, peaks=None, search=None, **options):
    columns = receiver(time_grid(stop, uniform=uniform), **options)
    write_rx(str(folder), columns, scalars, search, peaks=peaks)
    return columns


def swap(columns, pairs):
    for first, second in pairs:
        columns[first], columns[second] = columns[second], columns[first]


def test_square_wave_commutation_gives_two_over_pi(tmp_path):
    rx_case(tmp_path)
    figures = rx.measure(str(tmp_path))
    print(figures)
    assert figures["conv_gain_db"] == pytest.approx(TWO_OVER_PI_DB, abs=0.02)
    assert figures["iq_phase_err_deg"] < 0.05
    assert figures["lo_phase_deg"] == pytest.approx(-90, abs=0.05)
    assert figures["lo_mhz"] == pytest.approx(F_LO / 1e6, abs=1e-3)
    assert figures["if_mhz"] == pytest.approx((F_RF - F_LO) / 1e6, abs=1e-3)


def test_supply_figures(tmp_path):
    # Synthetic levels: ifqp and ifqn sit 172 mV under vdd, taili - src dips to 360 mV, idd averages 4 mA
    rx_case(tmp_path)
    figures = rx.measure(str(tmp_path))
    assert figures["drop_mv"] == pytest.approx(172.0, abs=0.05)
    assert figures["vds_gm_mv"] == pytest.approx(360.0, abs=0.5)
    assert figures["power_mw"] == pytest.approx(4e-3 * 1.2 * 1e3 + 0.2, abs=0.01)


def test_non_uniform_grid_gives_same_answers(tmp_path):
    rx_case(tmp_path, uniform=True)
    uniform = rx.measure(str(tmp_path))
    rx_case(tmp_path, uniform=False)
    stepped = rx.measure(str(tmp_path))
    tolerance = {"conv_gain_db": 0.01, "iq_phase_err_deg": 0.05, "drop_mv": 0.05, "vds_gm_mv": 0.5,
                 "power_mw": 0.01, "lo_mhz": 1e-3, "lo_phase_deg": 0.05, "if_mhz": 1e-3}
    for name, limit in tolerance.items():
        assert abs(uniform[name] - stepped[name]) < limit, name


def test_gain_reference_is_available_voltage(tmp_path):
    # The receiver sees EMF/2 from a matched 50 ohm source, so an EMF reference reads 6 dB low
    emf = 2 * V_AVAIL
    rx_case(tmp_path, v_avail=emf / 2, scalars=rx_main_scalars(v_avail=emf / 2))
    available = rx.measure(str(tmp_path))["conv_gain_db"]
    write_scalars(os.path.join(tmp_path, "rx_main.txt"), rx_main_scalars(v_avail=emf))
    against_emf = rx.measure(str(tmp_path))["conv_gain_db"]
    assert available == pytest.approx(TWO_OVER_PI_DB, abs=0.02)
    assert available - against_emf == pytest.approx(20 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("gain_i, gain_q", [(0.8, 1.0), (1.0, 0.8)])
def test_lesser_of_i_and_q(tmp_path, gain_i, gain_q):
    rx_case(tmp_path, gain_i=gain_i, gain_q=gain_q)
    figures = rx.measure(str(tmp_path))
    assert figures["conv_gain_db"] == pytest.approx(TWO_OVER_PI_DB + 20 * math.log10(0.8), abs=0.02)


@pytest.mark.parametrize("lo_phase, if_phase", [(-98.0, 98.0), (-82.0, 82.0)])
def test_phase_error_of_both_signs(tmp_path, lo_phase, if_phase):
    rx_case(tmp_path, lo_phase=lo_phase)
    figures = rx.measure(str(tmp_path))
    assert figures["iq_phase_err_deg"] == pytest.approx(abs(if_phase - 90), abs=0.05)
    assert figures["lo_phase_deg"] == pytest.approx(lo_phase, abs=0.05)


def test_wrong_if_sense_fails(tmp_path):
    columns = receiver(time_grid(STOP))
    swap(columns, (("ifip", "ifqp"), ("ifin", "ifqn")))
    write_rx(str(tmp_path), columns)
    with pytest.raises(MeasurementError, match="IF phase .* wrong sense"):
        rx.measure(str(tmp_path))


def test_swapped_i_and_q_fails(tmp_path):
    columns = receiver(time_grid(STOP))
    swap(columns, (("tip", "tqp"), ("tin", "tqn"), ("ifip", "ifqp"), ("ifin", "ifqn")))
    write_rx(str(tmp_path), columns)
    with pytest.raises(MeasurementError, match="LO phase .* wrong sense"):
        rx.measure(str(tmp_path))


@pytest.mark.parametrize("offsets", [{"offset_i": 0.252}, {"offset_q": -0.252}])
def test_operating_point_offset_fails(tmp_path, offsets):
    rx_case(tmp_path, **offsets)
    with pytest.raises(MeasurementError, match="operating point"):
        rx.measure(str(tmp_path))


def test_operating_point_offset_under_limit_passes(tmp_path):
    rx_case(tmp_path, offset_i=9e-3, offset_q=-9e-3)
    rx.measure(str(tmp_path))


@pytest.mark.parametrize("swing", [40e-3, 0.0])
def test_no_oscillation_fails(tmp_path, swing):
    rx_case(tmp_path, swing=swing)
    with pytest.raises(MeasurementError, match="nothing oscillates"):
        rx.measure(str(tmp_path))


def test_truncated_record_fails(tmp_path):
    rx_case(tmp_path, scalars=rx_main_scalars(t_stop=200e-9))
    with pytest.raises(MeasurementError, match="truncated"):
        rx.measure(str(tmp_path))


def test_record_cut_mid_line_fails(tmp_path):
    rx_case(tmp_path)
    path = os.path.join(tmp_path, "rx_main.dat")
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text[:-40])
    with pytest.raises(MeasurementError, match="fields"):
        rx.measure(str(tmp_path))


def test_record_shorter_than_two_if_periods_fails(tmp_path):
    rx_case(tmp_path, stop=140e-9, scalars=rx_main_scalars(t_stop=140e-9))
    with pytest.raises(MeasurementError, match="shorter than two IF periods"):
        rx.measure(str(tmp_path))


def test_window_before_settling_time_fails(tmp_path):
    # Two periods of the 19.7 MHz IF reach back to 58.5 ns of the 160 ns record
    rx_case(tmp_path, scalars=rx_main_scalars(t_settle=60e-9))
    with pytest.raises(MeasurementError, match="before the settling time of 60.00 ns"):
        rx.measure(str(tmp_path))
    rx_case(tmp_path, scalars=rx_main_scalars(t_settle=58e-9))
    rx.measure(str(tmp_path))


def test_missing_settling_time_fails(tmp_path):
    scalars = rx_main_scalars()
    del scalars["t_settle"]
    rx_case(tmp_path, scalars=scalars)
    with pytest.raises(MeasurementError, match="no t_settle"):
        rx.measure(str(tmp_path))


def test_non_coherent_record_fails(tmp_path):
    # The bench claims an RF 1 MHz above the tone that was applied, so the window misses the IF period
    rx_case(tmp_path, scalars=rx_main_scalars(f_rf=F_RF + 1e6))
    with pytest.raises(MeasurementError, match="between the two IF periods"):
        rx.measure(str(tmp_path))


def test_incoherent_lo_on_if_moves_little(tmp_path):
    rx_case(tmp_path)
    clean = rx.measure(str(tmp_path))
    rx_case(tmp_path, feedthrough=0.2)
    loaded = rx.measure(str(tmp_path))
    assert abs(loaded["iq_phase_err_deg"] - clean["iq_phase_err_deg"]) < 0.1
    assert abs(loaded["conv_gain_db"] - clean["conv_gain_db"]) < 0.02


def test_rf_below_lo_fails(tmp_path):
    rx_case(tmp_path, f_rf=F_LO - 20e6, scalars=rx_main_scalars(f_rf=F_LO - 20e6))
    with pytest.raises(MeasurementError, match="not above the LO"):
        rx.measure(str(tmp_path))


def peak_on_grid(peak, either_sign=False):
    # The largest sample of a sine on the 2001-point record, a little under its peak
    time = np.linspace(0.0, STOP, 2001)
    wave = peak * np.sin(2 * np.pi * 2.44e9 * time + 0.3)
    return float(np.max(np.abs(wave) if either_sign else wave))


def test_device_voltages_at_rest(tmp_path):
    # Gates at 0.6 V see 0.6 V to the grounded bulk or to vdd; drains to ground or vdd see 0.6 V
    rx_case(tmp_path)
    figures = rx.measure(str(tmp_path))
    for name in ("pair", "coupling", "gm", "varactor", "bank", "pullup", "ota", "bias"):
        assert figures[f"vmax_gate_{name}_v"] == pytest.approx(0.6, abs=1e-9), name
    assert figures["vmax_ds_pair_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["vmax_ds_varactor_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["vmax_ds_bank_v"] == pytest.approx(0.6, abs=1e-9)
    assert figures["vmax_junction_pair_v"] == pytest.approx(0.6, abs=1e-9)
    assert figures["vmax_junction_pullup_v"] == pytest.approx(0.6, abs=1e-9)


def test_device_voltage_of_a_swinging_gate(tmp_path):
    # A 0.9 V sine on one pair gate gives 0.6 + 0.9 V to bulk and 0.9 V to its drain and source
    rx_case(tmp_path, peaks={"xdut.xrx.xcore.gqb": 0.9})
    figures = rx.measure(str(tmp_path))
    assert figures["vmax_gate_pair_v"] == pytest.approx(0.6 + peak_on_grid(0.9), abs=1e-6)
    assert figures["vmax_gate_pair_v"] > 1.49
    assert figures["vmax_gate_coupling_v"] == pytest.approx(0.6, abs=1e-9)
    assert figures["vmax_ds_pair_v"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("peaks", [
    {"xdut.xrx.tip": 1.0, "xdut.xrx.tqn": 0.7},
    {"xdut.xrx.tip": 0.7, "xdut.xrx.tqn": 1.0},
])
def test_worst_tank_node_in_both_orders(tmp_path, peaks):
    # The tank nodes are the varactor gates (0.6 V to vtune at rest) and the pair drains
    rx_case(tmp_path, peaks=peaks)
    figures = rx.measure(str(tmp_path))
    assert figures["vmax_gate_varactor_v"] == pytest.approx(0.6 + peak_on_grid(1.0), abs=1e-6)
    assert figures["vmax_ds_pair_v"] == pytest.approx(peak_on_grid(1.0, either_sign=True), abs=1e-6)
    assert figures["vmax_ds_coupling_v"] == pytest.approx(peak_on_grid(1.0, either_sign=True), abs=1e-6)
    assert figures["vmax_junction_pair_v"] == pytest.approx(0.6 + peak_on_grid(1.0), abs=1e-6)


def test_gate_below_source_counts(tmp_path):
    # A pull-up gate driven to 0 V sits 1.2 V under its source and bulk at vdd
    rx_case(tmp_path)
    path = os.path.join(tmp_path, rx.STRESS_FILE)
    columns = stress_columns(STOP)
    columns["b2"] = np.zeros_like(columns["time"])
    write_wave(path, columns)
    figures = rx.measure(str(tmp_path))
    assert figures["vmax_gate_pullup_v"] == pytest.approx(1.2, abs=1e-9)
    assert figures["vmax_gate_bank_v"] == pytest.approx(0.6, abs=1e-9)


def test_missing_device_node_fails(tmp_path):
    rx_case(tmp_path)
    columns = stress_columns(STOP)
    del columns["xdut.xrx.xcore.kqb"]
    write_wave(os.path.join(tmp_path, rx.STRESS_FILE), columns)
    with pytest.raises(MeasurementError, match="no column xdut.xrx.xcore.kqb"):
        rx.measure(str(tmp_path))


def test_truncated_device_record_fails(tmp_path):
    rx_case(tmp_path)
    write_wave(os.path.join(tmp_path, rx.STRESS_FILE), stress_columns(STOP / 2))
    with pytest.raises(MeasurementError, match="truncated"):
        rx.measure(str(tmp_path))


@pytest.mark.parametrize("name", ["rx_main.dat", "rx_main.txt", "rx_search.txt", rx.STRESS_FILE])
def test_missing_file_fails(tmp_path, name):
    rx_case(tmp_path)
    os.remove(os.path.join(tmp_path, name))
    with pytest.raises(MeasurementError, match="missing"):
        rx.measure(str(tmp_path))


def test_garbled_scalars_fail(tmp_path):
    rx_case(tmp_path)
    with open(os.path.join(tmp_path, "rx_main.txt"), "a") as handle:
        handle.write("v_avail 1e-3\n")
    with pytest.raises(MeasurementError, match="not a 'name = number' line"):
        rx.measure(str(tmp_path))


def test_search_and_main_codes_must_agree(tmp_path):
    rx_case(tmp_path)
    write_scalars(os.path.join(tmp_path, "rx_search.txt"), {**search_scalars(), "code": 4})
    with pytest.raises(MeasurementError, match="search picked code 4"):
        rx.measure(str(tmp_path))


def test_search_must_pick_nearest_code(tmp_path):
    rx_case(tmp_path, scalars=rx_main_scalars(code=4))
    write_scalars(os.path.join(tmp_path, "rx_search.txt"), {**search_scalars(code=3), "code": 4})
    with pytest.raises(MeasurementError, match="code 3 .* is nearer"):
        rx.measure(str(tmp_path))


# Search readings at ff_hot: codes 3 and 2 straddle the target, 0.16 MHz from their boundary
FF_HOT_SEARCH = [2577.33e6, 2520.4e6, 2465.65e6, 2418.67e6, 2366.1e6, 2322.9e6, 2279.8e6, 2241.6e6]


def test_code_margin_known_answer():
    assert rx.code_margin(FF_HOT_SEARCH, 3) == pytest.approx(0.16e6, abs=1.0)


def test_code_margin_takes_the_nearest_rival():
    # Code 3 reads 1 MHz from the target; code 4 is 39 MHz away, code 2 41 MHz, so the margin is 19 MHz
    readings = [2.442e9 + (3 - index) * 40e6 + 1e6 for index in range(8)]
    assert rx.code_margin(readings, 3) == pytest.approx(19e6, abs=1.0)


def test_code_margin_is_printed_in_mhz(tmp_path):
    rx_case(tmp_path, search=search_readings(FF_HOT_SEARCH, 3))
    figures = rx.measure(str(tmp_path))
    assert figures["code_margin_mhz"] == pytest.approx(0.16, abs=1e-6)
    assert figures["code"] == 3
    assert figures["search_code"] == 3


def test_fixed_code_is_accepted(tmp_path):
    # The search picks code 3, and the main run ran at code 2 because the caller gave it
    rx_case(tmp_path, scalars=rx_main_scalars(code=2, code_fixed=1), search=search_readings(FF_HOT_SEARCH, 3))
    figures = rx.measure(str(tmp_path))
    assert figures["code"] == 2
    assert figures["search_code"] == 3
    assert figures["code_margin_mhz"] == pytest.approx(0.16, abs=1e-6)


def test_silent_code_mismatch_is_refused(tmp_path):
    rx_case(tmp_path, scalars=rx_main_scalars(code=2, code_fixed=0), search=search_readings(FF_HOT_SEARCH, 3))
    with pytest.raises(MeasurementError, match="search picked code 3, main run used 2"):
        rx.measure(str(tmp_path))


def test_fixed_code_still_needs_the_nearest_search_choice(tmp_path):
    rx_case(tmp_path, scalars=rx_main_scalars(code=2, code_fixed=1), search=search_readings(FF_HOT_SEARCH, 2))
    with pytest.raises(MeasurementError, match="code 3 .* is nearer"):
        rx.measure(str(tmp_path))


@pytest.mark.parametrize("name, value", [("code_fixed", 2), ("tone_from_reading", 0.5)])
def test_flags_must_be_zero_or_one(tmp_path, name, value):
    rx_case(tmp_path, scalars={**rx_main_scalars(), name: value})
    with pytest.raises(MeasurementError, match=f"{name} is .*, not 0 or 1"):
        rx.measure(str(tmp_path))


@pytest.mark.parametrize("name", ["code_fixed", "tone_from_reading", "f_lo_read", "fif"])
def test_missing_record_field_fails(tmp_path, name):
    scalars = rx_main_scalars()
    del scalars[name]
    rx_case(tmp_path, scalars=scalars)
    with pytest.raises(MeasurementError, match=f"no {name}"):
        rx.measure(str(tmp_path))


def test_reading_and_search_errors_with_their_sign(tmp_path):
    # The LO runs 0.3 MHz over the main run's reading and 0.9 MHz under the search's reading of code 3
    search = search_readings([F_LO + (3 - index) * 45e6 + 0.9e6 for index in range(8)], 3)
    rx_case(tmp_path, scalars=rx_main_scalars(f_lo_read=F_LO - 0.3e6), search=search)
    figures = rx.measure(str(tmp_path))
    assert figures["lo_read_error_mhz"] == pytest.approx(0.3, abs=2e-3)
    assert figures["search_error_mhz"] == pytest.approx(-0.9, abs=2e-3)


def test_search_error_is_of_the_main_code(tmp_path):
    search = search_readings([F_LO + (3 - index) * 45e6 + 0.9e6 for index in range(8)], 3)
    rx_case(tmp_path, scalars=rx_main_scalars(code=2, code_fixed=1), search=search)
    assert rx.measure(str(tmp_path))["search_error_mhz"] == pytest.approx(-45.9, abs=2e-3)


@pytest.mark.parametrize("ratio", [1.095, 0.905])
def test_placed_tone_inside_the_band_passes(tmp_path, ratio):
    # The synthetic IF is 19.7 MHz; a tone placed from the reading may miss fif by up to a tenth of fif
    rx_case(tmp_path, scalars=rx_main_scalars(fif=19.7e6 / ratio, tone_from_reading=1))
    assert rx.measure(str(tmp_path))["if_mhz"] == pytest.approx(19.7, abs=1e-3)


@pytest.mark.parametrize("ratio", [1.105, 0.895])
def test_placed_tone_outside_the_band_fails(tmp_path, ratio):
    rx_case(tmp_path, scalars=rx_main_scalars(fif=19.7e6 / ratio, tone_from_reading=1))
    with pytest.raises(MeasurementError, match=r"IF 19\.7000 MHz is not within 10 percent of fif"):
        rx.measure(str(tmp_path))


def test_tone_from_the_search_is_not_held_to_the_band(tmp_path):
    rx_case(tmp_path, scalars=rx_main_scalars(fif=25e6, tone_from_reading=0))
    assert rx.measure(str(tmp_path))["if_mhz"] == pytest.approx(19.7, abs=1e-3)


def test_supply_current_sign(tmp_path):
    columns = receiver(time_grid(STOP))
    columns["idd"] = -columns["idd"]
    write_rx(str(tmp_path), columns)
    with pytest.raises(MeasurementError, match="not a current drawn"):
        rx.measure(str(tmp_path))


def test_module_run(tmp_path):
    rx_case(tmp_path)
    result = run_module("kagami.rx", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    direct = rx.measure(str(tmp_path))
    assert list(figures) == list(direct)
    for name, value in direct.items():
        assert figures[name] == pytest.approx(value, rel=1e-6, abs=1e-9)


def test_module_run_fails_on_missing_file(tmp_path):
    rx_case(tmp_path)
    os.remove(os.path.join(tmp_path, "rx_main.dat"))
    result = run_module("kagami.rx", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing file" in result.stderr.strip().splitlines()[-1]
