#!/usr/bin/env python3

import argparse
import re
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
import datafile  # noqa: E402
import sample_record  # noqa: E402

REVIEW = ROOT / "doc" / "design_review.rst"
SAMPLE_BEGIN = ".. sample stress table begin: written by doc/rail_table.py"
SAMPLE_END = ".. sample stress table end"
SLEEP_BEGIN = ".. sleep stress table begin: written by doc/rail_table.py"
SLEEP_END = ".. sleep stress table end"
CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]
RATING_V = 3.3
PEAK = re.compile(r"^peak_(\w+)_v\s*=\s*(.*)$", re.M)

# held to the rating by rows of their own
RATED = ["ms", "mfollow", "mdummyn", "mdummyp", "msink"]

# power-down devices of the switch and bias cells, and the release cell
POWER_DOWN = ["mi11p", "mi11n", "mi12p", "mi12n", "mnor3p", "mnor3q", "mnor3n", "mnor3m", "mw2q", "mw2m",
              "mliftoff", "mrearm", "mpdin", "mpdout", "mpddummy", "mpdp", "mpdn", "moffi", "moffn", "moffnr",
              "moffnc", "moffp", "moffpc", "moffpf", "mg1p", "mg2p", "mg3p", "mg1n", "mg2n", "mg3n", "ma1p",
              "ma2p", "ma3p", "ma4p", "ma1n", "ma2n", "ma3n", "ma4n", "mo1p", "mo1n"]


def fail(message):
    print(f"doc/rail_table.py: {message}", file=sys.stderr)
    sys.exit(1)


def peaks(run):
    """Device peaks in print order, and the view of the run."""
    log = run / "run.log"
    if not log.is_file():
        fail(f"{log} not found")
    values = {}
    for match in PEAK.finditer(log.read_text()):
        try:
            value = float(match.group(2))
        except ValueError:
            fail(f"{log}: unreadable figure '{match.group(0)}'")
        if not 0 <= value < 10:
            fail(f"{log}: figure out of range '{match.group(0)}'")
        values[match.group(1)] = value
    if not values:
        fail(f"{log} holds no device peaks")
    try:
        view = sample_record.view(run)
    except datafile.MeasureError as error:
        fail(str(error))
    if view != "schematic":
        view += ", schematic switch"
    return values, view


def corner_peaks(bench_folder, suffixes):
    """Per corner, the larger peak of each device over the runs named by suffixes."""
    table = {}
    names = None
    views = set()
    for corner in CORNERS:
        merged = {}
        for suffix in suffixes:
            values, view = peaks(bench_folder / f"{corner}{suffix}")
            views.add(view)
            if names is None:
                names = list(values)
            elif set(values) != set(names):
                fail(f"{bench_folder / (corner + suffix)} prints other devices than {bench_folder / CORNERS[0]}")
            for name, value in values.items():
                merged[name] = max(merged.get(name, 0.0), value)
        table[corner] = merged
    if len(views) != 1:
        fail(f"the runs under {bench_folder} are on different views")
    return names, table, views.pop()


def rst_table(rows, table):
    widths = [max(11, *(len(name) for name in rows)), 6, 9, 10, 10]
    rule = " ".join("=" * width for width in widths)
    header = ["device", *CORNERS]
    lines = [rule, " ".join(f"{word:<{width}}" for word, width in zip(header, widths)).rstrip(), rule]
    for name in rows:
        cells = [name.capitalize(), *(f"{table[corner][name]:.2f}" for corner in CORNERS)]
        lines.append(" ".join(f"{word:<{width}}" for word, width in zip(cells, widths)).rstrip())
    return lines + [rule]


def sample_block(spec, source):
    names, table, view = corner_peaks(spec / "sample", ["", "_rate_1"])
    missing = [name for name in RATED + POWER_DOWN if name not in names]
    if missing:
        fail(f"the sample bench prints no peak for {', '.join(missing)}")
    rows = [name for name in names if name not in RATED + POWER_DOWN
            and max(table[corner][name] for corner in CORNERS) > RATING_V]
    text = (f"From the sample bench in both modes, the larger of the two at each corner, in {source} "
            f"({view}):")
    return [SAMPLE_BEGIN, "", *textwrap.wrap(text, 78), ""] + rst_table(rows, table) + ["", SAMPLE_END]


def sleep_block(spec, source):
    names, table, view = corner_peaks(spec / "sleep", [""])
    missing = [name for name in POWER_DOWN if name not in names]
    if missing:
        fail(f"the sleep bench prints no peak for {', '.join(missing)}")
    text = f"From the sleep bench in {source} ({view}):"
    return [SLEEP_BEGIN, "", *textwrap.wrap(text, 78), ""] + rst_table(POWER_DOWN, table) + ["", SLEEP_END]


def main():
    parser = argparse.ArgumentParser(description="device stress tables of the design review")
    parser.add_argument("--run", required=True, help="spec folder of a whole sign-off run")
    parser.add_argument("--source", required=True, help="what made the run, as the tables name it")
    parser.add_argument("--doc", default=str(REVIEW))
    args = parser.parse_args()

    spec = Path(args.run)
    try:
        datafile.rewrite_block(args.doc, SAMPLE_BEGIN, SAMPLE_END, "\n".join(sample_block(spec, args.source)))
        datafile.rewrite_block(args.doc, SLEEP_BEGIN, SLEEP_END, "\n".join(sleep_block(spec, args.source)))
    except datafile.MeasureError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
