import math
import re
from pathlib import Path

import datafile
import sampled
from datafile import MeasureError

BEGIN = ".. 2 pF record begin"
END = ".. 2 pF record end"
EXTRACTED_MARK = "* input_stage, extracted by"

# figure, label, unit, digits
FIGURES = [
    ("sfdr_db", "SFDR", "dB", 2),
    ("hd3_dbc", "HD3", "dBc", 2),
    ("gain", "gain", "", 5),
    ("hold_change_mv", "hold change", "mV", 4),
    ("aperture_ns", "aperture", "ns", 3),
    ("boost_vgs_max_v", "peak boosted VGS", "V", 3),
    ("stress_vgs_v", "largest rated VGS", "V", 3),
    ("stress_vgd_v", "largest rated VGD", "V", 3),
    ("stress_vds_v", "largest rated VDS", "V", 3),
    ("rail_stress_ratio", "rail stress over the supply", "", 3),
]


def run_folder(folder):
    """The one corner folder of a sample run at tt."""
    found = sorted(path for path in Path(folder).glob("tt*") if path.is_dir())
    if len(found) != 1:
        raise MeasureError(f"{folder} holds {len(found)} runs at tt, one is needed")
    return found[0]


def printed(folder):
    """Every 'name = number' line of the run's logs, the last one of a name kept."""
    values = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.is_file():
            raise MeasureError(f"{path} not found")
        for key, text in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", path.read_text(), re.M):
            values[key] = text
    figures = {}
    for key, *_ in FIGURES:
        try:
            figures[key] = float(values[key])
        except (KeyError, ValueError):
            raise MeasureError(f"{folder} prints no number for {key}")
        if not math.isfinite(figures[key]):
            raise MeasureError(f"{folder}: {key} is not finite")
    return figures


def view(folder):
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise MeasureError(f"{cells} not found, so the view of the run is unknown")
    return "extracted input stage" if EXTRACTED_MARK in cells.read_text() else "schematic"


def record(figures, samples, cycles, where, command):
    lines = [BEGIN, "", "Run by ``make sample-2pf-record`` as", f"``{command}``,",
             f"with {cycles} cycles in {samples} samples, on the {where} at tt.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - figure", "     - value"]
    for key, label, unit, digits in FIGURES:
        lines += [f"   * - {label}", f"     - {figures[key]:.{digits}f}" + f" {unit}" * bool(unit)]
    return "\n".join(lines + ["", END])


def main():
    parser = datafile.ArgumentParser("figures of a 2 pF sample run, written into the design notes")
    parser.add_argument("--doc", help="design notes whose 2 pF record is rewritten")
    parser.add_argument("--command", default="", help="command named in the record")
    args = parser.parse_args()
    if not args.dir:
        raise MeasureError("--dir must name the sample folder of the run")
    if args.doc and not args.command:
        raise MeasureError("--doc needs --command, the run that the record names")

    folder = run_folder(args.dir)
    if "rate_1" not in folder.name:
        raise MeasureError(f"{folder} is not a run with rate=1")
    samples, cycles = sampled.read_record(datafile.data_path("record.txt", folder))
    figures = printed(folder)
    datafile.report(figures)
    if args.doc:
        datafile.rewrite_block(args.doc, BEGIN, END, record(figures, samples, cycles, view(folder), args.command))


if __name__ == "__main__":
    datafile.run(main)
