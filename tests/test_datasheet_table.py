# Datasheet results table tests
import csv
import json
import os
import shutil
import subprocess
import sys

import pytest

from kagami import datasheet_table
from kagami.datasheet_table import TableError
from synthetic import ROOT

CASE = os.path.join(ROOT, "tests", "cases", "datasheet")
RUN = os.path.join(CASE, "runs", "demo")


def results(run=RUN):
    found = datasheet_table.results_of(CASE, run, "1234567")
    return {result["row"].name: result for result in found["results"]}, found


def copy_run(tmp_path):
    folder = tmp_path / "demo"
    shutil.copytree(RUN, folder)
    return folder


def rewrite_values(folder, change):
    path = folder / "spec" / "values.csv"
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    lines = [lines[0]] + [change(fields) for fields in lines[1:]]
    with open(path, "w", newline="") as handle:
        csv.writer(handle).writerows(lines)


def rewrite_report(folder, change):
    path = folder / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def swap_corners(first, second, row):
    # Exchange two corners' values of one row, keeping the worst value the same number
    def change(fields):
        if fields[0] == row and fields[1] in (first, second):
            fields[1] = second if fields[1] == first else first
        return fields
    return change


def test_met_row():
    rows, _ = results()
    gain = rows["conv_gain"]
    print("conv_gain:", gain["cells"], gain["margin"], gain["status"])
    assert [gain["cells"][corner] for corner in ("tt", "ss_cold", "ff_hot")] == ["17.07", "17.79", "16.08"]
    assert gain["margin"] == "+1.08 dB (ff_hot)"
    assert gain["status"] == "met"
    assert gain["source"] == "extracted core"
    assert rows["bias_current"]["source"] == "schematic"


def test_unmet_row():
    rows, _ = results()
    phase = rows["iq_phase"]
    print("iq_phase:", phase["margin"], phase["status"])
    assert phase["status"] == "missed"
    assert phase["margin"] == "-0.40 deg (ss_cold)"


def test_missing_figure_is_not_run():
    rows, _ = results()
    model = rows["model_gain"]
    print("model_gain:", model["cells"], model["margin"], model["status"])
    assert [model["cells"][corner] for corner in ("tt", "ss_cold", "ff_hot")] == ["not run"] * 3
    assert model["margin"] == "not run"
    assert model["status"] == "not run, pending"
    assert model["source"] == "model"
    assert "0.00" not in " ".join(model["cells"].values())


def test_stretch_row_not_measured():
    rows, _ = results()
    p1db = rows["p1db"]
    print("p1db:", p1db["cells"], p1db["status"])
    assert p1db["cells"] == {"tt": "not run", "ss_cold": "", "ff_hot": ""}
    assert p1db["status"] == "stretch, not measured, pending"
    assert "ip1db_dbm" in p1db["text"]


def test_conditions_and_samples():
    rows, _ = results()
    print("s11:", rows["s11"]["cells"], "mc_lock:", rows["mc_lock"]["mismatch"])
    assert rows["s11"]["cells"]["ss_cold"] == "-10.34 (lbond=2.5e-09)"
    assert rows["s11"]["margin"] == "+2.23 dB (ff_hot lbond=5e-10)"
    assert rows["mc_lock"]["mismatch"] == "178.5 (3 samples)"
    assert rows["mc_lock"]["margin"] == "+21.50 ns (ss_cold mismatch)"
    assert rows["mc_lock"]["cells"] == {"tt": "", "ss_cold": "", "ff_hot": ""}
    assert rows["power"]["cells"] == {"tt": "4.72", "ss_cold": "", "ff_hot": ""}


@pytest.mark.parametrize("row, first, second, margin", [
    ("conv_gain", "tt", "ff_hot", "+1.08 dB ({})"),
    ("iq_phase", "tt", "ss_cold", "-0.40 deg ({})"),
])
def test_worst_corner_in_both_orders(tmp_path, row, first, second, margin):
    rows, _ = results()
    worst = rows[row]["margin"].rpartition("(")[2].rstrip(")")
    folder = copy_run(tmp_path)
    rewrite_values(folder, swap_corners(first, second, row))
    swapped, _ = results(str(folder))
    other = second if worst == first else first
    print(row, "worst at", worst, "then at", other)
    assert rows[row]["margin"] == margin.format(worst)
    assert swapped[row]["margin"] == margin.format(other)


def test_unmapped_items_are_listed(tmp_path):
    folder = copy_run(tmp_path)

    def add(report):
        report["checks"]["spec"]["items"].append({"name": "corners", "status": "pass", "text": "tt, ss_cold, ff_hot"})
        report["figures"]["core.area_um2"] = 100.0
    rewrite_report(folder, add)
    _, found = results(str(folder))
    print("unmapped:", found["unmapped"])
    assert any("corners" in text for text in found["unmapped"])
    assert any("core.area_um2" in text for text in found["unmapped"])


def test_garbled_report_fails():
    with pytest.raises(TableError, match="not JSON"):
        results(os.path.join(CASE, "runs", "garbled"))


@pytest.mark.parametrize("change, words", [
    (lambda report: report.pop("verdict"), "no verdict"),
    (lambda report: report["checks"]["spec"]["items"][0].update(status="fine"), "known status"),
    (lambda report: report["figures"].update({"spec.conv_gain": 15.5}), "the worst of its values"),
    (lambda report: report["figures"].pop("spec.iq_phase"), "no figure spec.iq_phase"),
])
def test_inconsistent_report_fails(tmp_path, change, words):
    folder = copy_run(tmp_path)
    rewrite_report(folder, change)
    with pytest.raises(TableError, match=words):
        results(str(folder))


def test_garbled_values_fail(tmp_path):
    folder = copy_run(tmp_path)
    rewrite_values(folder, lambda fields: fields[:2] + ["nan?"] + fields[3:] if fields[0] == "power" else fields)
    with pytest.raises(TableError, match="not a number"):
        results(str(folder))


def test_missing_values_fail(tmp_path):
    folder = copy_run(tmp_path)
    os.remove(folder / "spec" / "values.csv")
    with pytest.raises(TableError, match="missing"):
        results(str(folder))


def test_command_line():
    command = [sys.executable, "-m", "kagami.datasheet_table", "--commit", "1234567", "--root", CASE, RUN]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 0
    first = done.stdout.splitlines()[0]
    assert first.startswith(".. Generated by ``python3 -m kagami.datasheet_table --commit 1234567")
    assert "runs demo of commit 1234567" in first
    assert "SIGNOFF FAIL" in done.stdout

    garbled = subprocess.run(command[:-1] + [os.path.join(CASE, "runs", "garbled")], cwd=ROOT,
                             capture_output=True, text=True)
    print(garbled.stderr)
    assert garbled.returncode == 1
    assert garbled.stdout == ""


def test_report_words_are_escaped():
    text = datasheet_table.plain("a *starred* word_ and `quoted` pipe|")
    print(text)
    assert text == "a \\*starred\\* word\\_ and \\`quoted\\` pipe\\|"
