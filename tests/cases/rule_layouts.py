import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# GDS layer and datatype from the Layer Table of the SG13G2 Layout Rules (chapter 2)
ACTIVE = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
INDUCTOR = (27, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}


@dataclass
class Case:
    name: str
    rule: str
    figure: float = None  # um, as the script must print it
    note: str = ""  # printed in place of a figure
    broken: bool = False
    shapes: list = None  # (layer, box in nm)


def write(folder, case):
    """One GDS in 1 nm units with a top cell named after the case."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case.name)
    for layer, box in case.shapes:
        cell.shapes(layout.layer(*layer)).insert(db.Box(*box))
    path = Path(folder) / f"{case.name}.gds"
    layout.write(str(path))
    return path


# LU.B
def tie(x0, y0, x1, y1):
    return [(ACTIVE, (x0, y0, x1, y1)), (PSD, (x0, y0, x1, y1))]


def latchup_cases():
    cases = []

    # N+ strip running away from a tie: its far end is the farthest point.
    # An N+ area inside NWell lies further out and must not count.
    strips = [("lu_b_strip_meets", 20990, False), ("lu_b_strip_at_limit", 21000, False), ("lu_b_strip_breaks", 21010, True)]
    for name, end, broken in strips:
        shapes = tie(0, 0, 1000, 1000) + [(ACTIVE, (3000, 0, end, 1000))]
        shapes += [(NWELL, (40000, -1000, 45000, 2000)), (ACTIVE, (41000, 0, 44000, 1000))]
        cases.append(Case(name, "LU.b", (end - 1000) / 1000, broken=broken, shapes=shapes))

    # The far end sits beside a P+ area inside NWell, which is no substrate tie.
    shapes = tie(0, 0, 1000, 1000) + [(ACTIVE, (3000, 0, 21010, 1000))]
    shapes += [(NWELL, (21400, -1000, 24000, 2000))] + tie(21800, 0, 23000, 1000)
    cases.append(Case("lu_b_pplus_in_nwell_breaks", "LU.b", 20.010, broken=True, shapes=shapes))

    # Corner to corner along a 3-4-5 triangle, so the exact distance is whole nm.
    for name, scale, broken in [("lu_b_corner_meets", 3996, False), ("lu_b_corner_breaks", 4004, True)]:
        x = 1000 + 3 * scale
        y = 1000 + 4 * scale
        shapes = tie(0, 0, 1000, 1000) + [(ACTIVE, (2000, 2000, x, y))]
        cases.append(Case(name, "LU.b", 5 * scale / 1000, broken=broken, shapes=shapes))

    # N+ strip between two ties: the farthest point lies halfway along an edge.
    for name, gap, broken in [("lu_b_between_meets", 39980, False), ("lu_b_between_breaks", 40020, True)]:
        shapes = tie(0, 0, 1000, 1000) + [(ACTIVE, (1500, 0, 1000 + gap - 500, 1000))] + tie(1000 + gap, 0, 2000 + gap, 1000)
        cases.append(Case(name, "LU.b", gap / 2000, broken=broken, shapes=shapes))

    # N+ inside a tie ring: the farthest point is the centre of the hole.
    side = 39980
    ring = tie(-1000, -1000, side + 1000, 0) + tie(-1000, side, side + 1000, side + 1000)
    ring += tie(-1000, 0, 0, side) + tie(side, 0, side + 1000, side)
    shapes = ring + [(ACTIVE, (1000, 1000, side - 1000, side - 1000))]
    cases.append(Case("lu_b_ring_meets", "LU.b", side / 2000, shapes=shapes))

    shapes = [(ACTIVE, (0, 0, 5000, 1000))]
    cases.append(Case("lu_b_no_tie", "LU.b", note="no substrate tie", broken=True, shapes=shapes))
    return cases


# WIDE-LINE SPACING
def parallel(metal, wide, narrow, gap, length, offset=0):
    """A wide line and a line above it, gap apart, the upper one shifted by offset along x."""
    return [(METALS[metal], (0, 0, length, wide)),
            (METALS[metal], (offset, wide + gap, offset + length, wide + gap + narrow))]


def spacing_cases():
    cases = []

    def add(name, rule, shapes, figure=None, note="", broken=False):
        cases.append(Case(name, rule, figure, note, broken, shapes))

    add("m1_e_meets", "M1.e", parallel("Metal1", 500, 160, 230, 5000), 0.230)
    add("m1_e_at_limit", "M1.e", parallel("Metal1", 500, 160, 220, 5000), 0.220)
    add("m1_e_breaks", "M1.e", parallel("Metal1", 500, 160, 210, 5000), 0.210, broken=True)
    add("m1_e_wide_pair_breaks", "M1.e", parallel("Metal1", 500, 500, 210, 5000), 0.210, broken=True)
    add("m1_e_run_at_limit", "M1.e", parallel("Metal1", 500, 160, 200, 5000, offset=4000), note="no neighbour within 2.2 um")
    add("m1_e_run_over_limit", "M1.e", parallel("Metal1", 500, 160, 200, 5000, offset=3999), 0.200, broken=True)

    # A wide head with a narrow tail flush with its top edge: the neighbour
    # faces 5 um of metal, but only the head counts towards the run.
    for name, head, figure, note in [("m1_e_head_at_limit", 1000, None, "no neighbour within 2.2 um"),
                                     ("m1_e_head_over_limit", 1001, 0.200, "")]:
        shapes = [(METALS["Metal1"], (0, 0, head, 500)), (METALS["Metal1"], (head, 340, 5000, 500)),
                  (METALS["Metal1"], (0, 700, 5000, 860))]
        add(name, "M1.e", shapes, figure, note, broken=figure is not None)

    add("m1_e_width_at_limit", "M1.e", parallel("Metal1", 300, 160, 200, 5000), note="no line in that class")
    add("m1_f_meets", "M1.f", parallel("Metal1", 11000, 500, 610, 12000), 0.610)
    add("m1_f_breaks", "M1.f", parallel("Metal1", 11000, 500, 590, 12000), 0.590, broken=True)
    for number in (2, 3, 4, 5):
        metal = f"Metal{number}"
        add(f"m{number}_e_meets", f"M{number}.e", parallel(metal, 400, 200, 250, 5000), 0.250)
        add(f"m{number}_e_breaks", f"M{number}.e", parallel(metal, 400, 200, 230, 5000), 0.230, broken=True)
        add(f"m{number}_f_meets", f"M{number}.f", parallel(metal, 10500, 400, 610, 11000), 0.610)
        add(f"m{number}_f_breaks", f"M{number}.f", parallel(metal, 10500, 400, 590, 11000), 0.590, broken=True)
    add("m2_e_wide_pair_breaks", "M2.e", parallel("Metal2", 400, 400, 230, 5000), 0.230, broken=True)
    add("m2_e_width_at_limit", "M2.e", parallel("Metal2", 390, 200, 230, 5000), note="no line in that class")
    add("m2_f_run_at_limit", "M2.f", parallel("Metal2", 10500, 400, 590, 20000, offset=10000),
        note="no neighbour within 6 um")
    add("tm2_meets", "TM2.bR", parallel("TopMetal2", 6000, 2000, 5010, 60000), 5.010)
    add("tm2_breaks", "TM2.bR", parallel("TopMetal2", 6000, 2000, 4990, 60000), 4.990, broken=True)
    shapes = parallel("TopMetal2", 6000, 2000, 4990, 60000) + [(INDUCTOR, (-1000, -1000, 61000, 7000))]
    add("tm2_inductor", "TM2.bR", shapes, note="no line in that class")
    return cases


def cases():
    return latchup_cases() + spacing_cases()


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    folder.mkdir(parents=True, exist_ok=True)
    for case in cases():
        expected = f"{case.figure:.3f} um" if case.figure is not None else case.note
        print(f"{write(folder, case)}  {case.rule}  {expected}  {'broken' if case.broken else 'met'}")
