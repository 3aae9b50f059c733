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
