# Input match bench tests
import math
import os

import numpy as np
import pytest

from kagami import s11
from kagami.records import MeasurementError
from study import s11_settle
from synthetic import IF_COMMON, parse_figures, run_module, tank_columns, time_grid, write_scalars, write_wave

F_LO = 2.4573e9
TONES = (2.40e9, 2.408e9, 2.416e9, 2.48e9)
START = 100e-9
STOP = 350e-9
Z0 = 50.0


def port(time, tones, loads, f_lo, emf=2e-3, lo_leak=0.5e-3, image=0.0):
    # A 50 ohm source with one tone a load, plus LO and each tone's image about it leaving the port
    # as pure reflected waves, the image at the given share of the tone's EMF
    voltage = np.zeros_like(time)
    current = np.zeros_like(time)
    for index, (tone, load) in enumerate(zip(tones, loads)):
        carrier = np.exp(1j * (2 * np.pi * tone * time + 0.4 * index))
        voltage += np.real(emf * load / (load + Z0) * carrier)
        current += np.real(emf / (load + Z0) * carrier)
        mirror = image * emf * np.cos(2 * np.pi * (2 * f_lo - tone) * time + 0.7 * index)
        voltage += mirror
        current -= mirror / Z0
    leak = lo_leak * np.cos(2 * np.pi * f_lo * time + 0.2)
    return voltage + leak, current - leak / Z0


def write_case(folder, loads, tones=TONES, start=START, stop=STOP, f_lo=F_LO, swing=0.6, lo_phase=-90.0,
               image=0.0, record=STOP, lo_phase_of=None, extra=None):
    time = time_grid(record, step=5e-12)
    vport, iport = port(time, tones, loads, f_lo, image=image)
    phase = 2 * np.pi * f_lo * time if lo_phase_of is None else lo_phase_of(time)
    tanks, _, _ = tank_columns(time, phase, swing, swing, lo_phase)
    columns = {"time": time, "vport": vport, "iport": iport, **tanks}
    for node in ("ifip", "ifin", "ifqp", "ifqn"):
        columns[node] = np.full_like(time, IF_COMMON)
    write_wave(os.path.join(folder, "s11.dat"), columns)
    scalars = {f"f_tone{index}": tone for index, tone in enumerate(tones, 1)}
    scalars.update(extra or {})
    scalars.update({"t_start": start, "t_stop": stop})
    write_scalars(os.path.join(folder, "s11.txt"), scalars)


# the one-transient trim: steps at 47, 77 and 107 ns, window from 117 to 367 ns
STEPS = (47e-9, 77e-9, 107e-9)
TRIM_LO = (2.380e9, 2.460e9, 2.452e9, 2.458e9)
TRIM_RECORD = (117e-9, 367e-9)
TRIM_SCALARS = {"t_step1": STEPS[0], "t_step2": STEPS[1], "t_step3": STEPS[2], "vtune": 0.69}


def stepped_phase(time, tau=1.2e-9):
    # The LO moves to each trim frequency with one time constant, as vtune does through rtn
    frequency = np.full_like(time, TRIM_LO[0])
    for step, before, after in zip(STEPS, TRIM_LO, TRIM_LO[1:]):
        late = time > step
        frequency[late] += (after - before) * (1 - np.exp(-(time[late] - step) / tau))
    steps = np.diff(time)
    return 2 * np.pi * np.concatenate(([0.0], np.cumsum(steps * (frequency[1:] + frequency[:-1]) / 2)))


def expected_db(load):
    return 20 * math.log10(abs((load - Z0) / (load + Z0)))


def test_hundred_ohm_load(tmp_path):
    write_case(str(tmp_path), [100.0] * 4)
    figures = s11.measure(str(tmp_path))
    assert figures["s11_db"] == pytest.approx(-9.542, abs=0.01)
    for index in range(1, 5):
        assert figures[f"s11_db_{index}"] == pytest.approx(-9.542, abs=0.01)
    assert figures["lo_mhz"] == pytest.approx(F_LO / 1e6, abs=1e-3)


@pytest.mark.parametrize("loads", [
    [100.0, 60.0, 50 + 10j, 40 - 5j],
    [40 - 5j, 50 + 10j, 60.0, 100.0],
])
def test_worst_tone_in_both_orders(tmp_path, loads):
    write_case(str(tmp_path), loads)
    figures = s11.measure(str(tmp_path))
    # The 0.5 mV LO on the port leaks a few hundredths of a dB into the -21 dB tone near six Hann bins away
    for index, load in enumerate(loads, 1):
        assert figures[f"s11_db_{index}"] == pytest.approx(expected_db(load), abs=0.05)
    assert figures["s11_db"] == pytest.approx(expected_db(100.0), abs=0.01)


def test_trimmed_record(tmp_path):
    # The analysed window starts after the trim steps, and the steps' scalars are read past
    write_case(str(tmp_path), [100.0] * 4, start=TRIM_RECORD[0], stop=TRIM_RECORD[1], f_lo=TRIM_LO[-1],
               record=TRIM_RECORD[1], lo_phase_of=stepped_phase, extra=TRIM_SCALARS)
    figures = s11.measure(str(tmp_path))
    assert figures["s11_db"] == pytest.approx(-9.542, abs=0.01)
    assert figures["lo_mhz"] == pytest.approx(TRIM_LO[-1] / 1e6, abs=1e-3)


def test_settle_study_follows_the_steps(tmp_path, capsys):
    write_case(str(tmp_path), [100.0] * 4, start=TRIM_RECORD[0], stop=TRIM_RECORD[1], f_lo=TRIM_LO[-1],
               record=TRIM_RECORD[1], lo_phase_of=stepped_phase, extra=TRIM_SCALARS)
    s11_settle.study(str(tmp_path), None)
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))

    # Read each wait's 50 cycles against the known LO after the step
    for index, target in ((1, TRIM_LO[1]), (2, TRIM_LO[2])):
        head = next(number for number, line in enumerate(lines)
                    if line.startswith(f"step {index} at") and "50-cycle reading" in line)
        assert f"{STEPS[index - 1] * 1e9:.1f} ns" in lines[head]
        waits = []
        for line in lines[head + 1:]:
            if not line.startswith("  wait"):
                break
            waits.append(line.split())
        last_wait = next(fields for fields in waits if fields[1] == "8")
        assert float(last_wait[3]) == pytest.approx(target / 1e6, abs=0.05)
        errors = [abs(float(fields[3]) - target / 1e6) for fields in waits]
        assert waits[0][1] == "2"
        assert errors == sorted(errors, reverse=True)
        assert errors[0] > 0.05

    # Follow the LO across the last step, from 2452 to 2458 MHz
    follow = next(line for line in lines if line.startswith("step 3 at") and "each ns" in line)
    values = [float(value) for value in follow.split(": ")[1].split()]
    assert values[0] == pytest.approx(2452.0, abs=0.05)
    assert values[-1] == pytest.approx(2458.0, abs=0.05)

    # Measure every window from the last step as bench s11 does
    head = next(number for number, line in enumerate(lines) if line.startswith("  settle"))
    settles = [line.split() for line in lines[head + 1:head + 4]]
    assert [fields[0] for fields in settles] == ["0", "5", "10"]
    for fields in settles:
        assert float(fields[-2]) == pytest.approx(-9.542, abs=0.01)
    assert lines[-1] == "bench window 117.0 to 367.0 ns: LO 2458.000 MHz"


def test_settle_study_needs_the_steps(tmp_path):
    write_case(str(tmp_path), [100.0] * 4)
    with pytest.raises(MeasurementError, match="give the step times with --steps"):
        s11_settle.study(str(tmp_path), None)


def test_reactive_load(tmp_path):
    write_case(str(tmp_path), [50 + 50j] * 4)
    assert s11.measure(str(tmp_path))["s11_db"] == pytest.approx(expected_db(50 + 50j), abs=0.01)


def test_tone_near_lo_fails(tmp_path):
    write_case(str(tmp_path), [100.0] * 4, f_lo=2.465e9)
    with pytest.raises(MeasurementError, match="within 20 MHz of the LO"):
        s11.measure(str(tmp_path))


@pytest.mark.parametrize("tones", [
    (2.40e9, 2.408e9, 2.416e9, 2.472e9),
    (2.408e9, 2.416e9, 2.424e9, 2.48e9),
])
def test_missing_band_edge_fails(tmp_path, tones):
    write_case(str(tmp_path), [100.0] * 4, tones=tones)
    with pytest.raises(MeasurementError, match="band edge"):
        s11.measure(str(tmp_path))


def test_tones_sharing_a_main_lobe_fail(tmp_path):
    write_case(str(tmp_path), [100.0] * 4, start=200e-9)
    with pytest.raises(MeasurementError, match="share a Hann main lobe"):
        s11.measure(str(tmp_path))


def test_images_three_bins_away_leave_the_tones(tmp_path):
    # Images at 2 percent of the tone EMF, 4.65 Hann bins or more from every tone
    loads = [100.0, 60.0, 50 + 10j, 40 - 5j]
    write_case(str(tmp_path), loads, image=0.02)
    figures = s11.measure(str(tmp_path))
    for index, load in enumerate(loads, 1):
        assert figures[f"s11_db_{index}"] == pytest.approx(expected_db(load), abs=0.05)


@pytest.mark.parametrize("f_lo", [2.445e9, 2.4425e9])
def test_image_near_a_tone_fails(tmp_path, f_lo):
    # At 2445 MHz the image of 2400 MHz falls 2.5 bins above 2480 MHz; at 2442.5 MHz, 1.25 bins above
    write_case(str(tmp_path), [100.0] * 4, f_lo=f_lo, image=0.02)
    with pytest.raises(MeasurementError, match="image of tone 2400.0 MHz"):
        s11.measure(str(tmp_path))


def test_non_coherent_window_fails(tmp_path):
    write_case(str(tmp_path), [100.0] * 4, start=95.5e-9)
    with pytest.raises(MeasurementError, match="not coherent"):
        s11.measure(str(tmp_path))


def test_no_oscillation_fails(tmp_path):
    write_case(str(tmp_path), [100.0] * 4, swing=20e-3)
    with pytest.raises(MeasurementError, match="nothing oscillates"):
        s11.measure(str(tmp_path))


def test_wrong_lo_sense_fails(tmp_path):
    write_case(str(tmp_path), [100.0] * 4, lo_phase=90.0)
    with pytest.raises(MeasurementError, match="wrong sense"):
        s11.measure(str(tmp_path))


def test_truncated_record_fails(tmp_path):
    write_case(str(tmp_path), [100.0] * 4, stop=370e-9)
    with pytest.raises(MeasurementError, match="truncated"):
        s11.measure(str(tmp_path))


def test_missing_tone_fails(tmp_path):
    write_case(str(tmp_path), [100.0] * 3, tones=TONES[:3])
    with pytest.raises(MeasurementError, match="no f_tone4"):
        s11.measure(str(tmp_path))


def test_module_run(tmp_path):
    write_case(str(tmp_path), [100.0, 60.0, 50 + 10j, 40 - 5j])
    result = run_module("kagami.s11", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["s11_db"] == pytest.approx(-9.542, abs=0.01)
    assert set(figures) == {"s11_db", "s11_db_1", "s11_db_2", "s11_db_3", "s11_db_4", "lo_mhz"}


def test_module_run_fails_on_garbled_file(tmp_path):
    write_case(str(tmp_path), [100.0] * 4)
    with open(os.path.join(tmp_path, "s11.txt"), "a") as handle:
        handle.write("t_stop = soon\n")
    result = run_module("kagami.s11", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not a number" in result.stderr.strip().splitlines()[-1]
