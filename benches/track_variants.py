#!/usr/bin/env python3

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TRACK_DECK = ROOT / "benches" / "track.sp"
TRACK_POST = ["--freq", "4.9e6", "--start", "1.4040816e-6", "--cycles", "4"]
TRAN_LINE = "tran 0.1n 2.25u 0 0.1n"


def fail(message):
    print(f"track_variants: {message}", file=sys.stderr)
    sys.exit(1)


def write_deck(folder, amp=None, tight=False, plain=False):
    deck = TRACK_DECK.read_text()
    if TRAN_LINE not in deck or ".param amp=0.25 " not in deck:
        fail(f"{TRACK_DECK} no longer has the lines this script rewrites")

    buffer_netlist = (ROOT / "cells" / "buffer.spice").read_text()
    if plain:
        # the copy whose buffers use the reference pair without compensation
        buffer_netlist, count = re.subn(r"\binput_stage\b", "input_stage_plain", buffer_netlist)
        if count == 0:
            fail("cells/buffer.spice instantiates no input_stage")
    (folder / "buffer.spice").write_text(buffer_netlist)

    deck = deck.replace(".include cells/buffer.spice", f".include {folder / 'buffer.spice'}")
    deck = deck.replace(".include cells/cattail.spice", f".include {ROOT / 'cells' / 'cattail.spice'}")
    if amp is not None:
        deck = deck.replace(".param amp=0.25 ", f".param amp={amp} ")
    if tight:
        deck = deck.replace(TRAN_LINE, "option reltol=1e-5\ntran 0.05n 2.25u 0 0.05n")

    title, rest = deck.split("\n", 1)
    header = f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
    (folder / "run.sp").write_text(f"{title}\n{header}{rest}")


def run_variant(name, **changes):
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    write_deck(folder, **changes)

    sim = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0 or re.search(r"^(Error|ERROR)", sim.stdout + sim.stderr, re.M):
        fail(f"ngspice failed on the {name} variant, see {folder / 'run.log'}")

    post = subprocess.run([sys.executable, str(ROOT / "measure" / "track.py"), "--dir", str(folder)] + TRACK_POST,
                          capture_output=True, text=True)
    if post.returncode != 0:
        fail(f"measure/track.py failed on the {name} variant: {post.stderr.strip()}")
    match = re.search(r"^hd3_dbc = (\S+)$", post.stdout, re.M)
    if not match:
        fail(f"measure/track.py printed no hd3_dbc for the {name} variant")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["floor", "compare"])
    args = parser.parse_args()
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            fail(f"{name} is not set; run this through signoff")

    if args.mode == "floor":
        full = run_variant("full")
        half = run_variant("half", amp=0.125)
        tight = run_variant("tight", tight=True)
        print(f"hd3_dbc = {full:.3f}")
        print(f"hd3_half_dbc = {half:.3f}")
        print(f"hd3_tight_dbc = {tight:.3f}")
        print(f"hd3_half_slope_db = {full - half:.3f}")
        print(f"hd3_tight_delta_db = {abs(tight - full):.3f}")
    else:
        design = run_variant("design")
        plain = run_variant("plain", plain=True)
        print(f"hd3_comp_dbc = {design:.3f}")
        print(f"hd3_plain_dbc = {plain:.3f}")
        print(f"hd3_gain_db = {plain - design:.3f}")


if __name__ == "__main__":
    main()
