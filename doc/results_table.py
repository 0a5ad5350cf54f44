#!/usr/bin/env python3

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
import datafile  # noqa: E402

START = "<!-- results start: written by doc/results_table.py -->"
END = "<!-- results end -->"
SHEET_START = ".. results start: written by doc/results_table.py"
SHEET_END = ".. results end"
CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]


def fail(message):
    print(f"results_table: {message}", file=sys.stderr)
    sys.exit(1)


def load_config(path):
    config = tomllib.loads(path.read_text())
    rows = []
    if "include" in config:
        rows += load_config(ROOT / config["include"])
    return rows + config.get("spec", [])


def load_values(path):
    if not path.is_file():
        fail(f"{path} not found")
    values = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                fail(f"{path}: unreadable line {record}")
            values.setdefault(record["row"], []).append((record["where"], value))
    if not values:
        fail(f"{path} holds no figures")
    return values


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    return f"at most {number(row['max'])}{unit}"


def margin(row, value):
    return min(value - row.get("min", -float("inf")), row.get("max", float("inf")) - value)


def corner_of(where):
    return re.split(r"[ ,]", where, maxsplit=1)[0]


def cells(row, figures):
    """The tt figure and the worst figure with its corner."""
    if not figures:
        return "not run", ""
    unit = f" {row['unit']}" if row.get("unit") else ""
    if row.get("statistic") == "3sigma":
        low = min(value for _, value in figures)
        high = max(value for _, value in figures)
        return f"{number(low)} to {number(high)}{unit}", f"{row['samples']} samples at tt"
    worst_where, worst = min(figures, key=lambda item: margin(row, item[1]))
    if row.get("samples"):
        return f"{number(worst)}{unit}", f"{len(figures)} samples at tt"
    typical = [value for where, value in figures if corner_of(where) == "tt"]
    tt_text = f"{number(typical[0])}{unit}" if typical else ""
    if len({corner_of(where) for where, _ in figures}) == 1:
        return tt_text, f"{corner_of(worst_where)} only"
    return tt_text, f"{number(worst)}{unit} ({worst_where})"


def table(rows, schematic, extracted):
    """Extracted columns, with the schematic ones beside them where a schematic run is given."""
    views = ([("schematic", schematic)] if schematic is not None else []) + [("extracted", extracted)]
    header = "".join(f" {name} tt | {name} worst |" for name, _ in views)
    lines = [f"| row | limit |{header}", "|---|---|" + "---|---|" * len(views)]
    for row in rows:
        columns = [cell for _, values in views for cell in cells(row, values.get(row["name"], []))]
        label = f"{row['name']} (stretch)" if row.get("stretch") else row["name"]
        lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(columns) + " |")
    return "\n".join(lines)


def corner_cell(row, figures, corner):
    """One corner's figure, or the range of a mismatch run at that corner."""
    unit = f" {row['unit']}" if row.get("unit") else ""
    values = [value for where, value in figures if corner_of(where) == corner]
    if not values:
        return "not run" if corner in row.get("corners", CORNERS) else "not judged"
    if row.get("statistic") == "3sigma":
        return f"{number(min(values))} to {number(max(values))}{unit} (3 sigma of {row['samples']} samples)"
    if row.get("samples"):
        return f"{number(min(values))} to {number(max(values))}{unit} ({len(values)} samples)"
    return f"{number(values[0])}{unit}"


def sheet_table(rows, extracted):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - row",
        "     - limit",
        *[f"     - {corner}" for corner in CORNERS],
    ]
    for row in rows:
        label = f"{row['name']} (stretch)" if row.get("stretch") else row["name"]
        figures = extracted.get(row["name"], [])
        lines += [f"   * - ``{label}``", f"     - {limit_text(row)}"]
        lines += [f"     - {corner_cell(row, figures, corner)}" for corner in CORNERS]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="README results table from two sign-off runs")
    parser.add_argument("--config", default="signoff/cattail.toml")
    parser.add_argument("--schematic", help="values.csv of the schematic run, for columns beside the extracted ones")
    parser.add_argument("--extracted", required=True, help="values.csv of the run on the drawn core")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    args = parser.parse_args()

    rows = load_config(ROOT / args.config)
    extracted = load_values(Path(args.extracted))
    schematic = load_values(Path(args.schematic)) if args.schematic else None
    text = table(rows, schematic, extracted)
    sheet = sheet_table(rows, extracted)
    try:
        datafile.rewrite_block(ROOT / args.readme, START, END, f"{START}\n{text}\n{END}")
        datafile.rewrite_block(ROOT / args.datasheet, SHEET_START, SHEET_END,
                               f"{SHEET_START}\n\n{sheet}\n\n{SHEET_END}")
    except datafile.MeasureError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
