# Datasheet results table
import argparse
import csv
import fnmatch
import hashlib
import json
import math
import os
import re
import shlex
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot")
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
ITEM_STATES = ("pass", "fail", "error")
CHECK_STATES = ("pass", "fail", "error", "open", "n/a")
NOT_RUN = "not run"
MATCH_TOLERANCE = 1e-9


class TableError(Exception):
    pass


def progress(message):
    print(message, file=sys.stderr, flush=True)


class Row:
    def __init__(self, entry, config, corner_names):
        self.name = entry["name"]
        self.figure = entry.get("figure", "")
        self.about = entry.get("about", "")
        self.unit = entry.get("unit", "")
        self.min = entry.get("min")
        self.max = entry.get("max")
        self.stretch = bool(entry.get("stretch", False))
        self.samples = int(entry.get("samples", 0))
        self.cell = entry.get("cell", "")
        self.config = config
        named = list(entry.get("corners", ()))
        if self.samples:
            self.corners = []
            self.sample_corners = named or [corner_names[0]]
        else:
            self.corners = named or list(corner_names)
            self.sample_corners = []

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    def margin(self, value):
        # Take the nearer bound, so that a row with both bounds is judged on its worse side
        margins = [value - self.min] if self.min is not None else []
        if self.max is not None:
            margins.append(self.max - value)
        return min(margins)

    def limit_text(self):
        parts = []
        if self.min is not None:
            parts.append(f"at least {self.min:g}")
        if self.max is not None:
            parts.append(f"at most {self.max:g}")
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")


def number(value):
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 0.01 or value == 0:
        return f"{value:.2f}"
    return f"{value:.3g}"


def signed(value):
    return ("+" if value >= 0 else "") + number(value)


# Configuration reading

def read_toml(path):
    if not os.path.isfile(path):
        raise TableError(f"missing configuration {path}")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def read_configuration(root, name):
    # Put the included (locked) rows ahead of the project's own, as the specification lists them
    path = os.path.join(root, "signoff", f"{name}.toml")
    top = read_toml(path)
    parts = [read_toml(os.path.join(root, top["include"]))] if "include" in top else []
    parts.append(top)
    corners = [corner["name"] for part in parts for corner in part.get("corner", [])]
    if not corners:
        raise TableError(f"{path}: no [[corner]] in the configuration or its include")
    rows = [Row(entry, name, corners) for part in parts for entry in part.get("spec", [])]
    cells = [cell for part in parts for cell in part.get("cell", [])]
    benches = {bench["name"]: bench for part in parts for bench in part.get("bench", [])}
    return {"path": path, "rows": rows, "cells": cells, "benches": benches, "corners": corners}


def instantiated(root, deck):
    # Collect subcircuit names instantiated anywhere under the deck's includes
    names, seen, queue = set(), set(), [os.path.join(root, deck)]
    while queue:
        path = os.path.normpath(queue.pop())
        if path in seen or not os.path.isfile(path):
            continue
        seen.add(path)
        with open(path) as handle:
            for line in handle:
                words = line.split(";")[0].split()
                if not words:
                    continue
                if words[0].lower() == ".include" and len(words) > 1:
                    queue.append(os.path.join(os.path.dirname(path), words[1].strip("\"'")))
                elif words[0][0].lower() == "x":
                    plain = [word for word in words[1:] if "=" not in word]
                    if plain:
                        names.add(plain[-1].lower())
    return names


def source_of(root, configuration, row):
    if row.figure.startswith("model."):
        return "model"
    drawn = {cell["name"].lower() for cell in configuration["cells"] if cell.get("layout") and cell.get("parasitics")}
    if row.cell and row.cell.lower() in drawn:
        return "extracted core"
    bench = configuration["benches"].get(row.bench)
    if bench and bench.get("deck") and drawn & instantiated(root, bench["deck"]):
        return "extracted core"
    return "schematic"


def read_pending(root):
    path = os.path.join(root, "signoff", "pending")
    keys = []
    if os.path.isfile(path):
        with open(path) as handle:
            for line in handle:
                words = line.split(None, 1)
                if words and not words[0].startswith("#"):
                    keys.append((words[0], words[1].strip() if len(words) > 1 else ""))
    return keys


def pending_reason(pending, row):
    # A bare key is the project's own name for a row or part, as the stretch rows use it
    for key, reason in pending:
        if ":" in key:
            name, _, rest = key.partition(":")
            check, _, item = rest.partition(":")
            if fnmatch.fnmatch(row.config, name) and check == "spec" and fnmatch.fnmatch(row.name, item or "*"):
                return reason
        elif key == row.name:
            return reason
    return ""


# Report reading

def read_report(folder):
    path = os.path.join(folder, "report.json")
    if not os.path.isfile(path):
        raise TableError(f"missing report {path}")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict):
        raise TableError(f"{path}: not a report object")
    for key, kind in (("name", str), ("verdict", str), ("checks", dict), ("figures", dict)):
        if not isinstance(report.get(key), kind):
            raise TableError(f"{path}: no {key} of type {kind.__name__}")
    if report["verdict"] not in VERDICTS:
        raise TableError(f"{path}: unknown verdict {report['verdict']!r}")
    if not isinstance(report.get("not_run", []), list):
        raise TableError(f"{path}: not_run is not a list")
    for check, result in report["checks"].items():
        if not isinstance(result, dict) or result.get("status") not in CHECK_STATES:
            raise TableError(f"{path}: check {check} has no known status")
        if not isinstance(result.get("items", []), list):
            raise TableError(f"{path}: check {check} has no item list")
        for item in result.get("items", []):
            if not isinstance(item, dict) or not isinstance(item.get("name"), str) or item.get("status") not in ITEM_STATES:
                raise TableError(f"{path}: check {check} has an item with no name or known status: {item!r}")
    for name, value in report["figures"].items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TableError(f"{path}: figure {name} is not a finite number: {value!r}")
    report["path"] = path
    return report


def read_values(folder):
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise TableError(f"missing {path}, which the spec check writes beside report.json")
    values = {}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise TableError(f"{path}: header is not row, where, value, unit, netlist")
    for number_, fields in enumerate(lines[1:], 2):
        if len(fields) != 5:
            raise TableError(f"{path}:{number_}: {len(fields)} fields, not 5")
        name, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number_}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number_}: {name} is {text}")
        values.setdefault(name, []).append({"where": where, "value": value, "unit": unit, "netlist": netlist})
    return values


def file_digest(path):
    with open(path, "rb") as handle:
        return hashlib.sha256(handle.read()).hexdigest()


def changed_inputs(root, report):
    # Name the run's inputs that differ from the files here, so a table is not taken for this tree
    changed = []
    for name, digest in report.get("inputs", {}).items():
        path = os.path.join(root, name)
        if not os.path.isfile(path) or file_digest(path) != digest:
            changed.append(name)
    return changed


# Row results

def split_where(where):
    # Points read "ss_cold", "ss_cold lbond=5e-10" or "ss_cold sample 3"
    words = where.split()
    if not words:
        raise TableError("a value has no point")
    sample = None
    if len(words) >= 3 and words[-2] == "sample":
        sample = words[-1]
        words = words[:-2]
    return words[0], " ".join(words[1:]), sample


def worst(row, entries):
    return min(entries, key=lambda entry: row.margin(entry["value"]))


def corner_cell(row, entry):
    text = number(entry["value"])
    condition = split_where(entry["where"])[1]
    return f"{text} ({condition})" if condition else text


def row_result(row, spec, values, report, run_label):
    entries = values.get(row.name, [])
    result = {"row": row, "run": run_label, "cells": {}, "mismatch": "", "margin": NOT_RUN, "status": NOT_RUN, "text": ""}
    for entry in entries:
        if entry["unit"] != row.unit:
            raise TableError(f"{report['path']}: row {row.name} printed in {entry['unit']!r}, configured in {row.unit!r}")

    # Fill each corner column and the mismatch column
    by_corner, samples = {}, []
    for entry in entries:
        corner, _, sample = split_where(entry["where"])
        if sample is not None:
            samples.append(entry)
        else:
            by_corner.setdefault(corner, []).append(entry)
    for corner in CORNERS:
        if corner in by_corner:
            result["cells"][corner] = corner_cell(row, worst(row, by_corner[corner]))
        elif corner in row.corners:
            result["cells"][corner] = NOT_RUN
        else:
            result["cells"][corner] = ""
    if samples:
        count = len({split_where(entry["where"])[2] for entry in samples})
        result["mismatch"] = f"{number(worst(row, samples)['value'])} ({count} samples)"
    elif row.samples:
        result["mismatch"] = NOT_RUN

    # Take the worst point over corners and samples, and check it against the report's figure
    if entries:
        least = worst(row, entries)
        figure = report["figures"].get(f"spec.{row.name}", report["figures"].get(f"spec.{row.name}.schematic"))
        if figure is None:
            raise TableError(f"{report['path']}: row {row.name} has values but no figure spec.{row.name}")
        if abs(figure - least["value"]) > MATCH_TOLERANCE * max(1.0, abs(figure)):
            raise TableError(f"{report['path']}: spec.{row.name} is {figure:g}, the worst of its values {least['value']:g}")
        corner, condition, sample = split_where(least["where"])
        where = corner + (f" {condition}" if condition else "") + (" mismatch" if sample else "")
        margin = row.margin(least["value"])
        result["margin"] = f"{signed(margin)} {row.unit} ({where})".replace("  ", " ")
        within = margin >= 0
    else:
        within = None

    # Name the status from the item, or from the values for a stretch row
    items = {item["name"]: item for item in spec.get("items", [])} if spec else {}
    item = items.get(row.name)
    if row.stretch:
        word = NOT_RUN if within is None else "met" if within else "missed"
        status = f"stretch, {'not measured' if within is None and spec else word}"
        notes = [note for note in spec.get("notes", []) if note.startswith(f"stretch row {row.name},")] if spec else []
        result["text"] = notes[0].partition(": ")[2] if notes else ""
    elif item is None:
        status = NOT_RUN
    else:
        status = {"pass": "met", "fail": "missed", "error": "error"}[item["status"]]
        if item["status"] != "pass" and within is None:
            status = NOT_RUN
        result["text"] = item.get("text", "")
    reason = item.get("pending", "") if item else ""
    result["pending"] = reason
    result["status"] = status + (", pending" if reason else "")
    return result


def results_of(root, folder, commit):
    report = read_report(folder)
    configuration = read_configuration(root, report["name"])
    spec = report["checks"].get("spec")
    ran = spec is not None and spec["status"] != "n/a"
    if spec is None and "spec" not in report.get("not_run", []):
        raise TableError(f"{report['path']}: no spec check, and not_run does not list it")
    values = read_values(folder) if ran else {}
    label = f"{commit} {report['name']}"
    pending = read_pending(root)
    results = []
    for row in configuration["rows"]:
        result = row_result(row, spec if ran else None, values, report, label)
        result["source"] = source_of(root, configuration, row)
        if not result["pending"] and (reason := pending_reason(pending, row)):
            result["pending"] = reason
            result["status"] += ", pending"
        results.append(result)

    # Gather what the table does not show
    names = {row.name for row in configuration["rows"]}
    unmapped = [f"values.csv row {name}" for name in values if name not in names]
    for item in spec.get("items", []) if ran else []:
        base = item["name"].removesuffix("/schematic")
        if base not in names:
            unmapped.append(f"spec item {item['name']} ({item['status']}: {item.get('text', '')})")
        elif base != item["name"]:
            unmapped.append(f"spec item {item['name']} ({item['status']}: {item.get('text', '')})")
    for name in report["figures"]:
        base = re.sub(r"\.schematic$", "", name.removeprefix("spec.")) if name.startswith("spec.") else None
        if base not in names:
            unmapped.append(f"figure {name} = {report['figures'][name]:g}")
    return {"report": report, "results": results, "unmapped": unmapped,
            "changed": changed_inputs(root, report), "commit": commit}


# Table writing

def plain(text):
    # Escape inline markup, so that a report's words print as they are
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def list_table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(map(str, widths)))
    out.append("")
    for fields in [header, *lines]:
        for index, field in enumerate(fields):
            lead = "   * - " if index == 0 else "     - "
            out.append(lead + field if field else lead.rstrip())
    return out


def render(runs, command):
    commits = sorted({run["commit"] for run in runs})
    names = ", ".join(run["report"]["name"] for run in runs)
    lines = [f".. Generated by {command}, from the sign-off runs {names} of commit {', '.join(commits)}. Do not edit.", ""]

    # Write one line for each row
    table = []
    for run in runs:
        for result in run["results"]:
            row = result["row"]
            table.append([
                f"``{row.name}``" + (" (stretch)" if row.stretch else "") + (f" {plain(row.about)}" if row.about else ""),
                row.limit_text(),
                *[result["cells"][corner] for corner in CORNERS],
                result["mismatch"],
                result["margin"],
                result["source"],
                result["status"],
                result["run"],
            ])
    header = ["Row", "Limit", *CORNERS, "Mismatch worst", "Margin", "Source", "Status", "Run"]
    lines += list_table(header, table, [12, 12, 9, 9, 9, 10, 12, 8, 9, 10]) + [""]

    # Give the reason of every row that is not met
    reasons = []
    for run in runs:
        for result in run["results"]:
            if result["status"] != "met":
                words = plain(result["text"] or "no figure in this run").rstrip(".")
                line = f"* ``{result['row'].name}`` ({result['status']}): {words}."
                if result["pending"]:
                    line += f" Pending: {plain(result['pending']).rstrip('.')}."
                reasons.append(line)
    if reasons:
        lines += ["Rows not met in these runs:", ""] + reasons + [""]

    # Give the verdict and the checks of each run
    checks = []
    for run in runs:
        report = run["report"]
        for name, result in report["checks"].items():
            items = result.get("items", [])
            passed = sum(item["status"] == "pass" for item in items)
            count = f"{passed} of {len(items)}" if items else ""
            checks.append([f"{run['commit']} {report['name']}", name, result["status"], count])
        for name in report.get("not_run", []):
            checks.append([f"{run['commit']} {report['name']}", name, NOT_RUN, ""])
    lines += list_table(["Run", "Check", "Status", "Items passed"], checks) + [""]

    # List the figures that belong to no row
    others = [f"* {name} = {value:g} ({run['commit']} {run['report']['name']})"
              for run in runs for name, value in run["report"]["figures"].items() if not name.startswith("spec.")]
    if others:
        lines += ["Figures of these runs that belong to no row:", ""] + others + [""]
    for run in runs:
        report = run["report"]
        lines.append(f"The verdict of run {report['name']} of commit {run['commit']} is SIGNOFF {report['verdict']}.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kagami.datasheet_table",
                                     description="Write the datasheet's results table from sign-off runs.")
    parser.add_argument("--commit", required=True, help="the commit that the runs were made on")
    parser.add_argument("--root", default=".", help="the project root that holds signoff/")
    parser.add_argument("runs", nargs="+", metavar="RUN", help="a run folder, build/signoff/NAME")
    arguments = parser.parse_args(argv)
    if not re.fullmatch(r"[0-9a-f]{7,40}", arguments.commit):
        print(f"datasheet_table: {arguments.commit!r} is not a commit hash", file=sys.stderr)
        return 1
    runs = []
    try:
        for folder in arguments.runs:
            progress(f"datasheet_table: reading {folder}")
            run = results_of(arguments.root, folder, arguments.commit)
            for text in run["unmapped"]:
                progress(f"datasheet_table: {run['report']['name']}: not in the table: {text}")
            if run["changed"]:
                progress(f"datasheet_table: {run['report']['name']}: inputs differ from this tree: {', '.join(run['changed'])}")
            runs.append(run)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    words = ["python3", "-m", "kagami.datasheet_table", *(argv if argv is not None else sys.argv[1:])]
    sys.stdout.write(render(runs, "``" + shlex.join(words) + "``"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
