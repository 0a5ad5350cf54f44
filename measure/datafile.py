import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


class ArgumentParser(argparse.ArgumentParser):
    """Reports a bad option on one line, as the data errors are."""

    def __init__(self, description, data=True):
        super().__init__(description=description)
        if data:
            self.add_argument("--dir", help="folder holding the data files (default: $SIGNOFF_DIR)")

    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text}")
    return value


def data_path(name, directory=None):
    if directory is None:
        directory = os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise MeasureError("SIGNOFF_DIR is not set and no --dir was given")
    path = Path(directory) / name
    if not path.is_file():
        raise MeasureError(f"data file {path} not found")
    return path


def _column_index(header, name):
    lowered = [column.lower() for column in header]
    for candidate in (name.lower(), f"v({name.lower()})"):
        if candidate in lowered:
            return lowered.index(candidate)
    raise MeasureError(f"column '{name}' missing (file has: {' '.join(header)})")


def _numeric_rows(path, lines, width):
    """The finite numbers of each data line below the header, width to a line."""
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(f"{path.name} line {number}: {len(fields)} fields, header has {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: not a number: {line.strip()[:60]}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path.name} line {number}: value is not finite")
        rows.append(values)
    return rows


def read_columns(path, names):
    """Columns of an ngspice wrdata file (wr_vecnames, wr_singlescale) by name."""
    path = Path(path)
    with path.open() as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].split():
        raise MeasureError(f"{path.name}: empty file or no header line")

    header = lines[0].split()
    if header[0].lower() != "time":
        raise MeasureError(f"{path.name}: first column is '{header[0]}', not 'time'")
    indices = [_column_index(header, name) for name in names]

    rows = _numeric_rows(path, lines, len(header))
    if len(rows) < 2:
        raise MeasureError(f"{path.name}: {len(rows)} data rows, too few points")

    table = np.array(rows)
    time = table[:, 0]
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        raise MeasureError(f"{path.name}: time goes backwards after {time[backwards[0]]:.6g} s")
    return {name: table[:, index] for name, index in zip(names, indices)}


def read(name, names, directory=None):
    return read_columns(data_path(name, directory), ["time", *names])


def read_phasors(name, names, directory=None):
    """Complex columns of an AC run's wrdata file, each written as real and imaginary under its name twice."""
    path = data_path(name, directory)
    with path.open() as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].split():
        raise MeasureError(f"{path.name}: empty file or no header line")

    header = [column.lower() for column in lines[0].split()]
    if header[0] != "frequency":
        raise MeasureError(f"{path.name}: first column is '{header[0]}', not 'frequency'")
    indices = []
    for column in names:
        candidates = [column.lower(), f"v({column.lower()})"]
        places = [index for index, word in enumerate(header) if word in candidates]
        if not places:
            raise MeasureError(f"column '{column}' missing (file has: {' '.join(header)})")
        if len(places) != 2 or places[1] != places[0] + 1:
            raise MeasureError(f"{path.name}: '{column}' is not a complex column (real and imaginary)")
        indices.append(places[0])

    rows = _numeric_rows(path, lines, len(header))
    if not rows:
        raise MeasureError(f"{path.name}: no data rows")

    table = np.array(rows)
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path.name}: frequency does not rise from row to row")
    columns = {"frequency": frequency}
    for column, index in zip(names, indices):
        columns[column] = table[:, index] + 1j * table[:, index + 1]
    return columns


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")


def rewrite_block(path, begin, end, block):
    """Replaces the lines from begin to end, both kept in block, in a document."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} not found")
    text = path.read_text()
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise MeasureError(f"{path} needs exactly one '{begin}' line and one '{end}' line after it")
    start = text.index(begin)
    stop = text.index(end) + len(end)
    path.write_text(text[:start] + block + text[stop:])


def run(main):
    program = Path(sys.argv[0]).name
    try:
        main()
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        sys.exit(1)
