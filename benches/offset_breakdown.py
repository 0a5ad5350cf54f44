#!/usr/bin/env python3

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OFFSET_DECK = ROOT / "benches" / "offset.sp"
BUFFER = ROOT / "cells" / "buffer.spice"
PERTURBED = ("input_stage", "folded_cascode")

sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "benches"))
from datafile import MeasureError  # noqa: E402
from spice_run import simulate, write_run as write_deck_run  # noqa: E402

# KIT MISMATCH
# sigma of one instance, from the _mismatch sections of the kit's sg13_hv models:
# threshold in mV um and mobility factor in um over the root of the gate area,
# and a fixed 3 nm on W and on L
THRESHOLD_MV_UM = {"nmos": 7.0, "pmos": 4.5}
MOBILITY_UM = {"nmos": 0.005, "pmos": 0.004}
EDGE_UM = 3e-3

# PERTURBATIONS
GATE_MV = 2.0
LENGTH_UM = 0.03
WIDTH_SHARE = 0.01

GROUPS = {
    "pair": ["input_stage.XM1", "input_stage.XM2"],
    "folding": ["folded_cascode.XMP1", "folded_cascode.XMP2"],
    "mirror": ["folded_cascode.XMN1", "folded_cascode.XMN2"],
    "pcascode": ["folded_cascode.XMP3", "folded_cascode.XMP4"],
    "ncascode": ["folded_cascode.XMN3", "folded_cascode.XMN4"],
}


def fail(message):
    print(f"offset_breakdown: {message}", file=sys.stderr)
    sys.exit(1)


def subcircuits(netlist):
    found = {}
    for match in re.finditer(r"^\.subckt (\S+) .*?^\.ends[^\n]*\n", netlist, re.M | re.S):
        found[match.group(1)] = match.group(0)
    return found


def transistors(block):
    return [line for line in block.splitlines() if re.match(r"X\S+ \S+ \S+ \S+ \S+ sg13_hv_[np]mos ", line)]


def size_um(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", text)
    if not match:
        fail(f"cannot read the size {text}")
    return float(match.group(1)) * (1 if match.group(2) else 1e6)


def perturb(line, kind, step):
    fields = line.split()
    params = dict(field.split("=", 1) for field in fields[6:])
    name, gate = fields[0], fields[2]
    extra = ""
    if kind == "gate":
        fields[2] = f"{gate}_{name}"
        extra = f"\nvstep_{name} {gate}_{name} {gate} dc {step}m"
    elif kind == "length":
        params["l"] = f"{size_um(params['l']) + step}u"
    else:
        params["w"] = f"{size_um(params['w']) * (1 + step)}u"
    return " ".join(fields[:6] + [f"{key}={value}" for key, value in params.items()]) + extra


def write_run(folder, netlist, cell, line, kind, step):
    """Offset deck with one device of buffer p, or of the shared bias cell, moved."""
    blocks = subcircuits(netlist)
    moved = blocks[cell].replace(line + "\n", perturb(line, kind, step) + "\n")
    buffer_netlist = BUFFER.read_text()
    if cell == "bias":
        netlist = netlist.replace(blocks[cell], moved)
    else:
        # buffer p alone gets the moved copy of the cell
        copy = re.sub(rf"^(\.subckt|\.ends) {cell}\b", rf"\1 {cell}_moved", moved, flags=re.M)
        netlist += "\n" + copy
        moved_buffer = re.sub(rf" {cell}$", f" {cell}_moved", buffer_netlist, flags=re.M)
        moved_buffer = re.sub(r"\bbuffer_open\b", "buffer_open_moved", moved_buffer)
        moved_buffer = re.sub(r"^(\.subckt|\.ends) buffer\b", r"\1 buffer_moved", moved_buffer, flags=re.M)
        buffer_netlist += "\n" + moved_buffer
    (folder / "cells.spice").write_text(netlist)
    (folder / "buffer.spice").write_text(buffer_netlist)

    deck = OFFSET_DECK.read_text()
    if ".include cells/buffer.spice" not in deck:
        fail(f"{OFFSET_DECK} no longer includes cells/buffer.spice")
    deck = deck.replace(".include cells/buffer.spice", f".include {folder / 'buffer.spice'}")
    if cell != "bias":
        deck, count = re.subn(r"^(xbufp .*) buffer$", r"\1 buffer_moved", deck, flags=re.M)
        if count != 1:
            fail(f"{OFFSET_DECK} has no single xbufp instance of buffer")
    write_deck_run(folder, deck, folder / 'cells.spice')


def run_offset(task):
    folder, netlist, cell, line, kind, step = task
    folder.mkdir(parents=True, exist_ok=True)
    write_run(folder, netlist, cell, line, kind, step)
    try:
        stdout = simulate(folder)
    except MeasureError:
        fail(f"ngspice failed, see {folder / 'run.log'}")
    values = re.findall(r"^offset_mv\s*=\s*(\S+)", stdout, re.M)
    if not values:
        fail(f"no offset_mv in {folder / 'run.log'}")
    return float(values[-1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    args = parser.parse_args()
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            fail(f"{name} is not set; run this through signoff")
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    blocks = subcircuits(netlist)
    for cell in (*PERTURBED, "bias"):
        if cell not in blocks:
            fail(f"the netlist has no subcircuit {cell}")

    # CENTRAL DIFFERENCES
    steps = {"gate": GATE_MV, "length": LENGTH_UM, "width": WIDTH_SHARE}
    tasks = []
    for cell in (*PERTURBED, "bias"):
        for line in transistors(blocks[cell]):
            for kind, step in steps.items():
                for sign, label in ((1, "up"), (-1, "down")):
                    folder = Path(os.environ["SIGNOFF_DIR"]) / f"{cell}.{line.split()[0]}.{kind}.{label}"
                    tasks.append((folder, netlist, cell, line, kind, sign * step))
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        offsets = list(pool.map(run_offset, tasks))
    moved = {(task[2], task[3], task[4], task[5]): offset for task, offset in zip(tasks, offsets)}

    # SIGMA OF EACH DEVICE
    # Buffer p stands for both buffers, so its variance counts twice. The bias
    # cell moves both buffers alike and counts once.
    table = ["device kind w_um l_um threshold_mv length_mv width_mv mobility_mv sigma_mv"]
    variance = {}
    for cell in (*PERTURBED, "bias"):
        for line in transistors(blocks[cell]):
            fields = line.split()
            params = dict(field.split("=", 1) for field in fields[6:])
            kind = "nmos" if fields[5].endswith("nmos") else "pmos"
            width, length = size_um(params["w"]), size_um(params["l"])
            area = math.sqrt(width * length)
            slope = {k: (moved[(cell, line, k, s)] - moved[(cell, line, k, -s)]) / (2 * s) for k, s in steps.items()}
            parts = [
                abs(slope["gate"]) * THRESHOLD_MV_UM[kind] / area,
                abs(slope["length"]) * EDGE_UM,
                abs(slope["width"]) * EDGE_UM / width,
                abs(slope["width"]) * MOBILITY_UM[kind] / area,
            ]
            sigma = math.sqrt(sum(part**2 for part in parts))
            device = f"{cell}.{fields[0]}"
            variance[device] = sigma**2 * (1 if cell == "bias" else 2)
            table.append(f"{device} {kind} {width:g} {length:g} " + " ".join(f"{part:.4f}" for part in parts)
                         + f" {sigma:.4f}")
    (Path(os.environ["SIGNOFF_DIR"]) / "breakdown.txt").write_text("\n".join(table) + "\n")

    # GROUPS
    grouped = {name: list(members) for name, members in GROUPS.items()}
    for name, members in grouped.items():
        missing = [device for device in members if device not in variance]
        if missing:
            fail(f"group {name} names devices missing from the netlist: {' '.join(missing)}")
    listed = {device for members in grouped.values() for device in members}
    grouped["branch"] = [d for d in variance if d.startswith("input_stage.") and d not in listed]
    grouped["bias"] = [d for d in variance if d.startswith("bias.")]
    grouped["other"] = [d for d in variance if d.startswith("folded_cascode.") and d not in listed]
    total = sum(variance.values())
    for name, members in grouped.items():
        if not members:
            continue
        print(f"{name}_sigma_mv = {math.sqrt(sum(variance[d] for d in members)):.6g}")
    print(f"sigma_mv = {math.sqrt(total):.6g}")


if __name__ == "__main__":
    main()
