#!/usr/bin/env python3
"""Figures of two sign-off runs side by side, as an RST csv table.

Reads the values.csv of each run (columns row, where, value) and prints one
line for each row and place that either run holds, with the change. The
mismatch rows are summed up by their lowest and highest figure. Its output
for the whole sign-off of 45a5c8c against that of 6c17706 is
doc/verification_figures.rst, which the design notes (section Verification
cost) include.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import results_table  # noqa: E402


def load(path):
    """Figures of a values.csv keyed by row and place, a mismatch row by its lowest and highest figure."""
    figures = {}
    for row, records in results_table.load_values(path).items():
        for where, value in records:
            # a mismatch row gives one figure a sample, or the two ends of its
            # 3-sigma spread under one name; keep the lowest and highest
            if "sample" in where:
                place = ("3-sigma ends" if "3sigma" in where else "samples") + " (lowest, highest)"
                low, high = figures.get((row, place), (value, value))
                figures[(row, place)] = (min(low, value), max(high, value))
            else:
                figures[(row, where)] = value
    return figures


def text(value):
    if value is None:
        return "not run"
    if isinstance(value, tuple):
        return f"{value[0]:.5g}, {value[1]:.5g}"
    return f"{value:.5g}"


def change(before, after):
    if before is None or after is None:
        return ""
    if isinstance(before, tuple):
        return f"{after[0] - before[0]:+.3g}, {after[1] - before[1]:+.3g}"
    delta = after - before
    if before != 0:
        return f"{delta:+.3g} ({100 * delta / abs(before):+.2f}%)"
    return f"{delta:+.3g}"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("before", type=Path, help="values.csv of the earlier run")
    parser.add_argument("after", type=Path, help="values.csv of the later run")
    parser.add_argument("--title", default="Figures before and after")
    parser.add_argument("--source", help="the two runs, named in a comment above the table")
    args = parser.parse_args()
    before, after = load(args.before), load(args.after)
    if args.source:
        print(f".. Written by doc/run_compare.py, not by hand, from {args.source}.")
        print()
    print(f".. csv-table:: {args.title}")
    print('   :header: "row", "where", "before", "after", "change"')
    print()
    for key in sorted(set(before) | set(after)):
        row, where = key
        old, new = before.get(key), after.get(key)
        cells = [f"``{row}``", where, text(old), text(new), change(old, new)]
        print("   " + ", ".join('"' + cell.replace('"', '""') + '"' for cell in cells))


if __name__ == "__main__":
    main()
