#!/usr/bin/env python3

import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "benches"))

from datafile import MeasureError  # noqa: E402
from spice_run import simulate, write_run  # noqa: E402

TRACK_DECK = ROOT / "benches" / "track.sp"
TRACK_POST = ["--freq", "4.9e6", "--start", "304.08163e-9", "--cycles", "1"]
TRAN_LINE = "tran 0.1n 0.535u 0 0.1n"
PARAM_LINE = ".param amp=0.25 fin=4.9e6 tsine=100n"
WINDOW_END = "to=508n"

# track window: the sine starts at TSINE, settles one period, is read over one
TRACK_FREQ = 4.9e6
TSINE = 100e-9
SETTLE_CYCLES = 1
CYCLES = 1
TRACK_STEP = 0.1e-9
TRAN_MARGIN = 30e-9

# The floor variants settle one period more. A tail of about 0.1 uV left by
# the start from the operating point lifts HD3 at half amplitude (near
# -138 dBc) by 2.3 dB after one period and by 0.7 dB after two.
FLOOR_SETTLE_CYCLES = 2


def fail(message):
    print(f"track_variants: {message}", file=sys.stderr)
    sys.exit(1)


def window(freq, settle=SETTLE_CYCLES):
    """Window start, window end and maximum step of the track deck at freq."""
    start = TSINE + settle / freq
    end = start + CYCLES / freq
    # as many points per period as the track bench has at 4.9 MHz
    step = TRACK_STEP * min(1.0, TRACK_FREQ / freq)
    return start, end, step


def write_deck(folder, amp=None, tight=False, plain=False, freq=None, settle=SETTLE_CYCLES):
    deck = TRACK_DECK.read_text()
    if TRAN_LINE not in deck or PARAM_LINE not in deck or WINDOW_END not in deck:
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
    if freq is not None or settle != SETTLE_CYCLES:
        _, end, step = window(freq or TRACK_FREQ, settle)
        if freq is not None:
            deck = deck.replace(PARAM_LINE, PARAM_LINE.replace("fin=4.9e6", f"fin={freq:.9g}"))
        if tight:
            step /= 2
        tran = f"tran {step:.6g} {end + TRAN_MARGIN:.9g} 0 {step:.6g}"
        deck = deck.replace(TRAN_LINE, ("option reltol=1e-5\n" if tight else "") + tran)
        deck = deck.replace(WINDOW_END, f"to={end:.9g}")
    elif tight:
        deck = deck.replace(TRAN_LINE, "option reltol=1e-5\ntran 0.05n 0.535u 0 0.05n")

    write_run(folder, deck)


def run_variant(name, **changes):
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    write_deck(folder, **changes)
    post_options = TRACK_POST
    freq, settle = changes.get("freq"), changes.get("settle", SETTLE_CYCLES)
    if freq is not None or settle != SETTLE_CYCLES:
        freq = freq or TRACK_FREQ
        start = window(freq, settle)[0]
        post_options = ["--freq", f"{freq:.9g}", "--start", f"{start:.9g}", "--cycles", str(CYCLES)]

    try:
        simulate(folder)
    except MeasureError:
        fail(f"ngspice failed on the {name} variant, see {folder / 'run.log'}")

    post = subprocess.run([sys.executable, str(ROOT / "measure" / "track.py"), "--dir", str(folder)] + post_options,
                          capture_output=True, text=True)
    if post.returncode != 0:
        fail(f"measure/track.py failed on the {name} variant: {post.stderr.strip()}")
    match = re.search(r"^hd3_dbc = (\S+)$", post.stdout, re.M)
    if not match:
        fail(f"measure/track.py printed no hd3_dbc for the {name} variant")
    return float(match.group(1))


def run_variants(variants, jobs):
    """HD3 of each named variant, in the order given."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_variant, name, **changes) for name, changes in variants]
        return [future.result() for future in futures]


def frequency_list(text):
    try:
        freqs = [float(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a comma list of numbers: {text}")
    if not freqs or min(freqs) <= 0 or len(set(freqs)) != len(freqs):
        raise argparse.ArgumentTypeError("need distinct positive frequencies")
    return sorted(freqs)


def sweep(freqs, jobs):
    """HD3 of the design and of the plain copy at each input frequency."""
    runs = [((kind, freq), (f"{kind}_{freq / 1e6:g}mhz", {"plain": kind == "plain", "freq": freq}))
            for freq in freqs for kind in ("design", "plain")]
    hd3 = dict(zip([key for key, _ in runs], run_variants([variant for _, variant in runs], jobs)))

    rows = []
    for freq in freqs:
        design, plain = hd3[("design", freq)], hd3[("plain", freq)]
        label = f"{freq / 1e6:g}m"
        print(f"hd3_comp_{label}_dbc = {design:.3f}")
        print(f"hd3_plain_{label}_dbc = {plain:.3f}")
        print(f"hd3_gain_{label}_db = {plain - design:.3f}")
        rows.append([f"{freq / 1e6:g}", f"{design:.3f}", f"{plain:.3f}", f"{plain - design:.3f}"])

    with open(Path(os.environ["SIGNOFF_DIR"]) / "sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["freq_mhz", "hd3_comp_dbc", "hd3_plain_dbc", "hd3_gain_db"])
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["floor", "compare", "sweep"])
    parser.add_argument("--freqs", type=frequency_list, default=[TRACK_FREQ],
                        help="input frequencies of the sweep, comma list in Hz")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    args = parser.parse_args()
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            fail(f"{name} is not set; run this through signoff")

    jobs = max(1, args.jobs)
    if args.mode == "floor":
        settle = FLOOR_SETTLE_CYCLES
        full, half, tight = run_variants([("full", {"settle": settle}), ("half", {"amp": 0.125, "settle": settle}),
                                          ("tight", {"tight": True, "settle": settle})], jobs)
        print(f"hd3_dbc = {full:.3f}")
        print(f"hd3_half_dbc = {half:.3f}")
        print(f"hd3_tight_dbc = {tight:.3f}")
        print(f"hd3_half_slope_db = {full - half:.3f}")
        print(f"hd3_tight_delta_db = {abs(tight - full):.3f}")
    elif args.mode == "sweep":
        sweep(args.freqs, jobs)
    else:
        design, plain = run_variants([("design", {}), ("plain", {"plain": True})], jobs)
        print(f"hd3_comp_dbc = {design:.3f}")
        print(f"hd3_plain_dbc = {plain:.3f}")
        print(f"hd3_gain_db = {plain - design:.3f}")


if __name__ == "__main__":
    main()
