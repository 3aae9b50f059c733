# Bench record readers
import math
import os
import re
import sys

import numpy as np

SCALAR_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
PROBE_NAME = re.compile(r"^v\((.+)\)$")


class MeasurementError(Exception):
    pass


def progress(message):
    print(message, file=sys.stderr, flush=True)


def read_scalars(path, required=()):
    if not os.path.isfile(path):
        raise MeasurementError(f"missing file {path}")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = SCALAR_LINE.match(line)
            if not match:
                raise MeasurementError(f"{path}:{number}: not a 'name = number' line")
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise MeasurementError(f"{path}:{number}: {text!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{number}: {name} is {text}")
            if name in values:
                raise MeasurementError(f"{path}:{number}: {name} given twice")
            values[name] = value
    for name in required:
        if name not in values:
            raise MeasurementError(f"{path}: no {name}")
    return values


def column_names(header):
    # Name a complex column pair as ngspice writes it (the name twice) name_re, name_im
    tokens = [token.lower() for token in header.split()]
    names = []
    index = 0
    while index < len(tokens):
        match = PROBE_NAME.match(tokens[index])
        name = match.group(1) if match else tokens[index]
        if index + 1 < len(tokens) and tokens[index + 1] == tokens[index]:
            names += [name + "_re", name + "_im"]
            index += 2
        else:
            names.append(name)
            index += 1
    return names


def read_wave(path, required, scale="time"):
    if not os.path.isfile(path):
        raise MeasurementError(f"missing file {path}")
    with open(path) as handle:
        header = handle.readline()
        names = column_names(header)
        if not names or names[0] != scale:
            raise MeasurementError(f"{path}: header does not start with {scale}")
        if len(set(names)) != len(names):
            raise MeasurementError(f"{path}: repeated column name in the header")
        rows = []
        for number, line in enumerate(handle, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise MeasurementError(
                    f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: unreadable number") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: {scale} goes backwards")
    wave = {name: data[:, index] for index, name in enumerate(names)}
    for name in required:
        if name not in wave:
            raise MeasurementError(f"{path}: no column {name}")
    return wave


def check_span(wave, path, t_stop=None):
    # Check that a transient record starts at zero and, when the bench says so, reaches t_stop
    time = wave["time"]
    if abs(time[0]) > 1e-15:
        raise MeasurementError(f"{path}: record starts at {time[0]:.4g} s, not 0")
    if t_stop is not None and time[-1] < t_stop * (1 - 1e-6) - 1e-12:
        raise MeasurementError(
            f"{path}: truncated, ends at {time[-1] * 1e9:.3f} ns of {t_stop * 1e9:.3f} ns")


def write_number_raw(path, title, plot, name, kind, value):
    # One number in an ASCII raw file that a deck loads, since ngspice reads no other numbers from a file
    with open(path, "w") as handle:
        handle.write(f"Title: {title}\nDate: none\nPlotname: {plot}\nFlags: real\n"
                     f"No. Variables: 1\nNo. Points: 1\nVariables:\n\t0\t{name}\t{kind}\n"
                     f"Values:\n0\t{value}\n")


def signoff_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise MeasurementError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} = {int(value)}")
            continue
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        lines.append(f"{name} = {value:.7g}")
    return lines


def run(bench, measure, *arguments):
    # Print every figure only when all were measured, so that no partial set is judged
    try:
        folder = signoff_dir()
        lines = format_figures(measure(folder, *arguments))
    except MeasurementError as error:
        print(f"{bench}: {error}", file=sys.stderr, flush=True)
        return 1
    for line in lines:
        print(line, flush=True)
    return 0
