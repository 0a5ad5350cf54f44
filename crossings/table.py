#!/usr/bin/env python3

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "doc"))
import datafile  # noqa: E402
from results_table import load_config  # noqa: E402

BEGIN = ".. crossings tables begin: written by crossings/table.py"
END = ".. crossings tables end"
MODES_BEGIN = ".. crossings modes begin: written by crossings/table.py"
MODES_END = ".. crossings modes end"

# (title, log and folder name, bench, parameters the rows set)
BENCHES = [("Track", "track", "track", {}), ("Step", "step", "step", {}),
           ("Sample", "sample", "sample", {}), ("Loop", "loop", "loop", {})]
MODE_BENCHES = [("Sleep", "sleep", "sleep", {}), ("Sample, 2 pF mode", "sample_2pf", "sample", {"rate": 1})]


def fail(message):
    print(f"crossings/table.py: {message}", file=sys.stderr)
    sys.exit(1)


def run_folder(folder, name, bench, crossing, at):
    """The run of one crossing; a run with parameters has them in its folder name."""
    base = folder / name / "spec" / bench
    if not at:
        return base / crossing
    matches = sorted(base.glob(f"{crossing}_*"))
    if len(matches) != 1:
        fail(f"{base} holds {len(matches)} runs of {crossing} with parameters, not one")
    return matches[0]


def figures(folder, name, bench, crossing, at, elsewhere):
    """Every "name = number" that the deck and its post step printed in a crossing run."""
    log = folder / f"{name}-{crossing}.log"
    if not log.is_file():
        fail(f"{log} not found; run make crossings first")
    text = log.read_text()
    if not re.search(r"^exit 0$", text, re.M):
        # signoff sim judges every row at the crossing, also a row that the
        # configuration keeps to other corners; only such a miss is let through
        missed = set(re.findall(r"^row (\S+), missed", text, re.M))
        if not re.search(r"^exit 1$", text, re.M) or not missed or not missed <= elsewhere:
            fail(f"{log} does not end with exit 0, and not only through rows of other corners")
    run = run_folder(folder, f"{name}-{crossing}", bench, crossing, at)
    values = {}
    for file_name in ("run.log", "post.log"):
        path = run / file_name
        if file_name == "run.log" and not path.is_file():
            fail(f"{path} not found")
        if path.is_file():
            for match in re.finditer(r"^([a-z][a-z0-9_]*)\s+=\s+(\S+)", path.read_text(), re.M):
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    fail(f"{path}: unreadable figure '{match.group(0)}'")
    if not values:
        fail(f"{run} printed no figures")
    return values


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} ({row['name']})"
    if "min" in row:
        return f"at least {row['min']:g} ({row['name']})"
    return f"at most {row['max']:g} ({row['name']})"


def number(value):
    return f"{value:.4g}" if 1e-3 <= abs(value) < 1e5 or value == 0 else f"{value:.2e}"


def bench_table(title, name, bench, at, crossings, folder, rows):
    elsewhere = {row["name"] for row in rows if row.get("corners") is not None}
    runs = {crossing: figures(folder, name, bench, crossing, at, elsewhere) for crossing in crossings}
    names = list(runs[crossings[0]])
    judged = {row["figure"].split(".", 1)[1]: row for row in rows
              if row["figure"].startswith(f"{bench}.") and not row.get("samples")
              and row.get("corners") is None and not row.get("stretch") and row.get("at", {}) == at}
    names = [figure for figure in names if figure in judged] + [figure for figure in names if figure not in judged]

    lines = [title, "~" * len(title), "", ".. list-table::", "   :header-rows: 1", "",
             "   * - figure", "     - limit (row)", *[f"     - {crossing}" for crossing in crossings]]
    for figure in names:
        lines += [f"   * - ``{figure}``", f"     - {limit_text(judged[figure]) if figure in judged else 'none'}"]
        for crossing in crossings:
            value = runs[crossing].get(figure)
            lines.append(f"     - {number(value) if value is not None else 'not printed'}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="tables of the crossing runs for the crossings notes")
    parser.add_argument("--config", default="crossings/crossings.toml")
    parser.add_argument("--runs", default="build/crossings", help="folder of the crossing logs")
    parser.add_argument("--doc", default="doc/crossings.rst")
    parser.add_argument("--modes", action="store_true", help="the tables of the sleep bench and the 2 pF sample")
    args = parser.parse_args()

    rows = load_config(ROOT / args.config)
    own = tomllib.loads((ROOT / args.config).read_text())
    crossings = [corner["name"] for corner in own.get("corner", [])]
    if not crossings:
        fail(f"{args.config} names no crossing")

    begin, end, benches = (MODES_BEGIN, MODES_END, MODE_BENCHES) if args.modes else (BEGIN, END, BENCHES)
    lines = [begin, ""]
    for title, name, bench, at in benches:
        lines += bench_table(title, name, bench, at, crossings, ROOT / args.runs, rows) + [""]
    lines.append(end)
    try:
        datafile.rewrite_block(ROOT / args.doc, begin, end, "\n".join(lines))
    except datafile.MeasureError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
