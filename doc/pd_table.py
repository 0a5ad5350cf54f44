#!/usr/bin/env python3

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
import datafile  # noqa: E402

BEGIN = ".. power-down tables begin: written by doc/pd_table.py"
END = ".. power-down tables end"
CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]
CORNER_FIGURES = [
    ("sleep_current_ua", "at most 1 uA"),
    ("wake_ns", "at most 1000 ns"),
    ("first_track_ratio", "at least 0.95"),
    ("stress_vgs_v", "at most 3.3 V"),
    ("stress_vgd_v", "at most 3.3 V"),
    ("stress_vds_v", "at most 3.3 V"),
    ("rail_stress_ratio", "at most 1.25"),
    ("ready_fall_ns", "none"),
    ("ready_rise_ns", "none"),
    ("ready_sleep_max_v", "none"),
    ("active_power_mw", "none"),
    ("wake_energy_nj", "none"),
    ("average_power_mw", "at most 1.3 mW at tt"),
    ("reference_power_mw", "none, not in the average"),
]
CASE_FIGURES = ["sleep_current_ua", "wake_ns", "ready_rise_ns", "ready_rise_clk_ratio", "first_track_ratio",
                "first_track_skew_ns", "stress_vgs_v", "rail_stress_ratio"]


def fail(message):
    print(f"doc/pd_table.py: {message}", file=sys.stderr)
    sys.exit(1)


def run_folders(folder):
    log = folder.parent / f"{folder.name}.log"
    if not log.is_file():
        fail(f"{log} not found; run make pd-cases first")
    text = log.read_text()
    if not re.search(r"^exit \d+$", text, re.M):
        fail(f"{log} has no exit line")
    # with pd high from the supply ramp there is no active window to read
    if re.search(r"runs failed|^sleep \S+: ngspice|^row (?!average_power)\w+, not measured", text, re.M):
        fail(f"{log} shows a failed run")
    view = "schematic" if "input_stage" in text.split("Not a sign-off.")[-1] else "extracted input stage"
    missed = set(re.findall(r"^row (\w+), missed", text, re.M))
    # average_power holds at tt alone, and a case at another corner reads it too
    if not re.search(r"^row \w+, \w+ on the \w+: .* at tt", text, re.M):
        missed.discard("average_power")
    runs = sorted(path for path in (folder / "spec" / "sleep").iterdir() if path.is_dir())
    return runs, view, missed


def figures(run):
    """Every "name = number" that the deck and its post step printed."""
    values = {}
    for name in ("run.log", "post.log"):
        path = run / name
        if not path.is_file():
            fail(f"{path} not found")
        for match in re.finditer(r"^([a-z][a-z0-9_]*)\s+=\s+(\S+)\s*$", path.read_text(), re.M):
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                fail(f"{path}: unreadable figure '{match.group(0)}'")
    return values


def number(value):
    return f"{value:.4g}" if 1e-3 <= abs(value) < 1e5 or value == 0 else f"{value:.2e}"


def cell(values, name):
    return number(values[name]) if name in values else "not printed"


def corner_table(folder, command):
    runs, view, missed = run_folders(folder)
    if missed:
        fail(f"the corner run missed {', '.join(sorted(missed))}")
    found = {run.name: figures(run) for run in runs}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        fail(f"{folder} has no run at {', '.join(missing)}")
    lines = [f"From ``{command}`` on the {view}:", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - figure", "     - limit", *[f"     - {corner}" for corner in CORNERS]]
    for name, limit in CORNER_FIGURES:
        lines += [f"   * - ``{name}``", f"     - {limit}"]
        lines += [f"     - {cell(found[corner], name)}" for corner in CORNERS]
    return lines


def case_table(folder, cases):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - case", "     - options",
             *[f"     - ``{name}``" for name in CASE_FIGURES], "     - rows missed"]
    views = set()
    for name, options in cases:
        runs, view, missed = run_folders(folder / name)
        if len(runs) != 1:
            fail(f"{folder / name} holds {len(runs)} runs, 1 expected")
        views.add(view)
        values = figures(runs[0])
        lines += [f"   * - {name}", f"     - ``{options}``"]
        lines += [f"     - {cell(values, figure)}" for figure in CASE_FIGURES]
        lines.append(f"     - {', '.join(sorted(missed)) or 'none'}")
    if len(views) != 1:
        fail("the cases ran on different netlists")
    return [f"Each case is ``signoff sim signoff/cattail.toml sleep`` with the options given, "
            f"on the {views.pop()}:", ""] + lines


def main():
    parser = argparse.ArgumentParser(description="power-down tables for the design notes")
    parser.add_argument("--runs", default="build/pd-cases")
    parser.add_argument("--doc", default="doc/design.rst")
    parser.add_argument("--command", required=True, help="command of the corner run")
    parser.add_argument("--case", action="append", default=[], help="NAME=OPTIONS of one case run")
    args = parser.parse_args()

    cases = [tuple(case.split("=", 1)) for case in args.case]
    if not cases or any(len(case) != 2 for case in cases):
        fail("give each case as --case NAME=OPTIONS")
    folder = ROOT / args.runs
    lines = [BEGIN, ""] + corner_table(folder / "corners", args.command) + [""]
    lines += case_table(folder, cases) + ["", END]
    try:
        datafile.rewrite_block(ROOT / args.doc, BEGIN, END, "\n".join(lines))
    except datafile.MeasureError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
