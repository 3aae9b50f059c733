# Datasheet plot tests
import os
import shutil

import pytest

from kagami import plots
from kagami.records import MeasurementError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
# a hand-written model record in the model bench's format, not a simulated one
MODEL_CASE = os.path.join(CASES, "model_gain.dat")
SIZE_LIMIT = 100e3


def model_run(folder):
    # Lay the synthetic record out as a run folder at every corner
    for corner in plots.CORNERS:
        target = folder / "spec" / "model" / corner
        target.mkdir(parents=True)
        shutil.copy(MODEL_CASE, target / "model_gain.dat")
    return str(folder)


def if5_run(folder):
    for corner, gain in zip(plots.CORNERS, (16.9, 15.8, 17.6)):
        target = folder / "spec" / "rx" / f"{corner}_fif_5000000.0"
        target.mkdir(parents=True)
        (target / "post.log").write_text(f"rx: reading rx_main.dat\nif_mhz = 5.01\nconv_gain_db = {gain}\n")
    return str(folder)


def test_model_record_reads():
    curve = plots.read_model_gain(MODEL_CASE)
    assert curve["bench_if"] == pytest.approx(20.05e6)
    assert curve["transistors"] == {"I": pytest.approx(17.106), "Q": pytest.approx(17.069)}
    assert len(curve["frequency"]) == 9
    assert curve["Q"][-1] == pytest.approx(-14.63)


def test_missing_model_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match=r"missing file .*spec/model/tt/model_gain\.dat"):
        plots.gain_if(str(tmp_path), str(tmp_path / "gain_if.png"))
    assert not (tmp_path / "gain_if.png").exists()


def test_model_record_with_wrong_header_fails(tmp_path):
    path = tmp_path / "model_gain.dat"
    lines = open(MODEL_CASE).read().split("\n")
    path.write_text("\n".join([lines[0], "frequency gain_db"] + lines[2:]))
    with pytest.raises(MeasurementError, match="header"):
        plots.read_model_gain(str(path))


def test_model_record_without_title_fails(tmp_path):
    path = tmp_path / "model_gain.dat"
    path.write_text("\n".join(open(MODEL_CASE).read().split("\n")[1:]))
    with pytest.raises(MeasurementError, match=":1:"):
        plots.read_model_gain(str(path))


@pytest.mark.parametrize("with_if5", [False, True])
def test_synthetic_model_record_draws(tmp_path, with_if5):
    run = model_run(tmp_path / "run")
    if5 = if5_run(tmp_path / "if5") if with_if5 else None
    out = tmp_path / "gain_if.png"
    plots.gain_if(run, str(out), if5)
    assert 0 < out.stat().st_size < SIZE_LIMIT


def test_missing_if5_corner_fails(tmp_path):
    run = model_run(tmp_path / "run")
    if5 = if5_run(tmp_path / "if5")
    shutil.rmtree(os.path.join(if5, "spec", "rx", "ff_hot_fif_5000000.0"))
    with pytest.raises(MeasurementError, match="ff_hot_fif"):
        plots.gain_if(run, str(tmp_path / "gain_if.png"), if5)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasurementError, match="s11-sweep"):
        plots.s11_plot(str(tmp_path), str(tmp_path / "s11.png"), str(tmp_path / "sweep"))


def test_main_lists_what_it_could_not_draw(tmp_path, capsys):
    run = model_run(tmp_path / "run")
    status = plots.main([run, "--out", str(tmp_path / "doc"), "--only", "gain_if,lo_vtune"])
    assert status == 1
    assert (tmp_path / "doc" / "gain_if.png").exists()
    assert "not drawn: lo_vtune" in capsys.readouterr().err


def test_main_fails_without_a_run(tmp_path):
    assert plots.main([str(tmp_path / "none"), "--out", str(tmp_path / "doc")]) == 1


def sweep_run(folder):
    # Two tone sets for each bond wire, as make s11-sweep names its folders
    for wire in ("5e-10", "2.5e-09"):
        for toneset, (second, third) in enumerate(((2.408e9, 2.416e9), (2.300e9, 2.332e9))):
            target = folder / "spec" / "s11" / f"tt_lbond_{wire}_toneset_{toneset}.0"
            target.mkdir(parents=True)
            tones = (2.400e9, second, third, 2.480e9)
            (target / "s11.txt").write_text(
                "".join(f"f_tone{index} = {tone:g}\n" for index, tone in enumerate(tones, 1))
                + "t_start = 6e-08\nt_stop = 3.1e-07\n")
            (target / "post.log").write_text(
                "s11: reading s11.dat\n"
                + "".join(f"s11_db_{index} = {-10 - index}\n" for index in range(1, 5))
                + "lo_mhz = 2457.1\n")
    (folder / plots.COMMIT_FILE).write_text("abc1234\n")
    return str(folder)


def test_synthetic_sweep_draws(tmp_path):
    sweep = sweep_run(tmp_path / "sweep")
    wires = plots.s11_sweep(sweep)
    assert sorted(wires) == [5e-10, 2.5e-9]
    assert len(wires[5e-10]["tones"]) == 8
    out = tmp_path / "s11.png"
    plots.s11_plot(str(tmp_path), str(out), sweep)
    assert 0 < out.stat().st_size < SIZE_LIMIT


def test_sweep_without_figures_fails(tmp_path):
    sweep = sweep_run(tmp_path / "sweep")
    (tmp_path / "sweep" / "spec" / "s11" / "tt_lbond_5e-10_toneset_1.0" / "post.log").write_text(
        "s11: image of tone 2300.0 MHz falls near a tone\n")
    with pytest.raises(MeasurementError, match="toneset_1.0/post.log: no s11_db_1"):
        plots.s11_sweep(sweep)


def test_recorded_commit_names_the_run(tmp_path):
    sweep = sweep_run(tmp_path / "sweep")
    assert "made at commit abc1234" in plots.describe(sweep)
    (tmp_path / "sweep" / plots.COMMIT_FILE).write_text("")
    with pytest.raises(MeasurementError, match="empty"):
        plots.describe(sweep)
