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
BENCHES = ["track", "step", "sample", "loop"]


def fail(message):
    print(f"crossings/table.py: {message}", file=sys.stderr)
    sys.exit(1)


def figures(folder, bench, crossing):
    """Every "name = number" that the deck and its post step printed in a crossing run."""
    log = folder / f"{bench}-{crossing}.log"
    if not log.is_file():
        fail(f"{log} not found; run make crossings first")
    if not re.search(r"^exit 0$", log.read_text(), re.M):
        fail(f"{log} does not end with exit 0")
    run = folder / f"{bench}-{crossing}" / "spec" / bench / crossing
    values = {}
    for name in ("run.log", "post.log"):
        path = run / name
        if name == "run.log" and not path.is_file():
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


def bench_table(bench, crossings, folder, rows):
    runs = {crossing: figures(folder, bench, crossing) for crossing in crossings}
    names = list(runs[crossings[0]])
    judged = {row["figure"].split(".", 1)[1]: row for row in rows
              if row["figure"].startswith(f"{bench}.") and not row.get("samples")
              and row.get("corners") is None and not row.get("stretch")}
    names = [name for name in names if name in judged] + [name for name in names if name not in judged]

    lines = [bench.capitalize(), "~" * len(bench), "", ".. list-table::", "   :header-rows: 1", "",
             "   * - figure", "     - limit (row)", *[f"     - {crossing}" for crossing in crossings]]
    for name in names:
        lines += [f"   * - ``{name}``", f"     - {limit_text(judged[name]) if name in judged else 'none'}"]
        for crossing in crossings:
            value = runs[crossing].get(name)
            lines.append(f"     - {number(value) if value is not None else 'not printed'}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="tables of the crossing runs for the crossings notes")
    parser.add_argument("--config", default="crossings/crossings.toml")
    parser.add_argument("--runs", default="build/crossings", help="folder of the crossing logs")
    parser.add_argument("--doc", default="doc/crossings.rst")
    args = parser.parse_args()

    rows = load_config(ROOT / args.config)
    own = tomllib.loads((ROOT / args.config).read_text())
    crossings = [corner["name"] for corner in own.get("corner", [])]
    if not crossings:
        fail(f"{args.config} names no crossing")

    lines = [BEGIN, ""]
    for bench in BENCHES:
        lines += bench_table(bench, crossings, ROOT / args.runs, rows) + [""]
    lines.append(END)
    try:
        datafile.rewrite_block(ROOT / args.doc, BEGIN, END, "\n".join(lines))
    except datafile.MeasureError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
