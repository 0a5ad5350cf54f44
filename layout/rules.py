import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# LAYERS
# GDS layer and datatype from the Layer Table of the SG13G2 Layout Rules (chapter 2),
# the same numbers as the layer definitions of the kit's KLayout DRC deck
ACTIVE = (1, 0)  # Activ drawing
NSD = (7, 0)  # nSD drawing
NSD_BLOCK = (7, 21)  # nSD block
PSD = (14, 0)  # pSD drawing
NWELL = (31, 0)  # NWell drawing
PWELL = (46, 0)  # PWell drawing
PWELL_BLOCK = (46, 21)  # PWell block
INDUCTOR = (27, 0)  # IND drawing
METAL1 = (8, 0)  # Metal1 drawing
METAL2 = (10, 0)  # Metal2 drawing
METAL3 = (30, 0)  # Metal3 drawing
METAL4 = (50, 0)  # Metal4 drawing
METAL5 = (67, 0)  # Metal5 drawing
TOPMETAL2 = (134, 0)  # TopMetal2 drawing

# RULES
LATCHUP_DISTANCE = 20.0  # LU.b, SG13G2 Layout Rules section 7.2.2


@dataclass
class SpacingRule:
    name: str
    metal: str
    layer: tuple
    width: float  # a line counts when wider than this
    run: float  # and when the parallel run is longer than this
    space: float
    ignore: tuple = ()  # layers under which no line counts as wide


SPACING_RULES = [
    SpacingRule("M1.e", "Metal1", METAL1, 0.3, 1.0, 0.22),
    SpacingRule("M1.f", "Metal1", METAL1, 10.0, 10.0, 0.6),
    *[rule
      for number, layer in [(2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)]
      for rule in (SpacingRule(f"M{number}.e", f"Metal{number}", layer, 0.39, 1.0, 0.24),
                   SpacingRule(f"M{number}.f", f"Metal{number}", layer, 10.0, 10.0, 0.6))],
    SpacingRule("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 50.0, 5.0, ignore=(INDUCTOR,)),
]

# Neighbours are searched this many rule values away from a wide line, so
# that the smallest spacing is reported even where the rule is met.
REACH = 10

GDS_HEADER = bytes([0, 6, 0, 2])  # length 6, record HEADER, two-byte integer


class LayoutError(Exception):
    pass


@dataclass
class Result:
    rule: str
    subject: str
    figure: float = None  # um
    place: tuple = None  # um
    limit: str = ""
    broken: bool = False
    note: str = ""


# INPUT
def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError(f"{path}: not a GDS file (it does not begin with a HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})")
    if not layout.top_cells():
        raise LayoutError(f"{path}: the layout holds no cell")
    return layout


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# LU.B
def convex_hull(points):
    points = sorted(set(points))

    def turn(origin, first, second):
        return (first[0] - origin[0]) * (second[1] - origin[1]) - (first[1] - origin[1]) * (second[0] - origin[0])

    lower = []
    upper = []
    for point in points:
        while len(lower) >= 2 and turn(lower[-2], lower[-1], point) <= 0:
            lower.pop()
        lower.append(point)
    for point in reversed(points):
        while len(upper) >= 2 and turn(upper[-2], upper[-1], point) <= 0:
            upper.pop()
        upper.append(point)
    return lower[:-1] + upper[:-1]


def disk(radius):
    """Convex polygon on the lattice points nearest to a circle from inside, counterclockwise.

    The side count keeps the chords within 1/64 dbu of the circle.
    """
    sides = 4 * math.ceil(math.pi * math.sqrt(2 * radius))
    points = []
    for step in range(sides):
        angle = 2 * math.pi * step / sides
        x = radius * math.cos(angle)
        y = radius * math.sin(angle)
        inside = [(px, py) for px in (math.floor(x), math.ceil(x)) for py in (math.floor(y), math.ceil(y))
                  if px * px + py * py <= radius * radius]
        points.append(max(inside, key=lambda point: point[0] ** 2 + point[1] ** 2))
    return convex_hull(points)


def inradius(points):
    """Radius of the largest circle about the origin inside a convex polygon."""
    radius = math.inf
    for first, second in zip(points, points[1:] + points[:1]):
        length = math.hypot(second[0] - first[0], second[1] - first[1])
        radius = min(radius, abs(first[0] * second[1] - first[1] * second[0]) / length)
    return radius


def grow(ties, radius):
    """Ties grown by the disk polygon, as the ties and every edge swept by the polygon."""
    pen = db.Polygon([db.Point(*point) for point in disk(radius)])
    grown = db.Region()
    grown.insert(ties)
    for polygon in ties.each():
        for edge in polygon.each_edge():
            grown.insert(pen.minkowski_sum(edge, False))
    return grown.merged()


def farthest_distance(area, ties):
    """Largest distance in dbu from a point of area to the nearest part of ties.

    The search looks for the smallest whole radius at which the grown ties
    cover area. The polygon lies inside its circle, so that radius is never
    below the exact distance. The polygon one dbu smaller still holds a
    circle less than 1 dbu smaller than its own radius (checked below), so
    the figure exceeds the exact distance by less than 2 dbu, and by none
    where the distance runs along an axis. It returns the radius and the
    part of area left uncovered one dbu below it.
    """
    def uncovered(radius):
        if radius == 0:
            return area - ties
        return area - grow(ties, radius)

    box = area.bbox() + ties.bbox()
    low = 0
    high = math.ceil(math.hypot(box.width(), box.height())) + 2
    rest = uncovered(low)
    if rest.is_empty():
        return 0, rest
    if not uncovered(high).is_empty():
        raise LayoutError("the LU.b search found no radius that covers the N+ Activ")
    while high - low > 1:
        middle = (low + high) // 2
        left = uncovered(middle)
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left
    if low > 0 and high - inradius(disk(low)) >= 2:
        raise LayoutError(f"the LU.b polygon is too coarse for a distance of {high} dbu")
    return high, rest


def latchup(layout, cell):
    dbu = layout.dbu
    extent = db.Region(cell.bbox())

    # derived layers of section 4.2
    pwell = (extent - shapes(layout, cell, NWELL) - shapes(layout, cell, PWELL_BLOCK)) + shapes(layout, cell, PWELL)
    psd = shapes(layout, cell, PSD)
    nsd = (extent - psd - shapes(layout, cell, NSD_BLOCK)) + shapes(layout, cell, NSD)
    active = shapes(layout, cell, ACTIVE)
    n_active = (active & nsd & pwell).merged()
    ties = (active & psd & pwell).merged()

    result = Result("LU.b", "N+ Activ outside NWell to a substrate tie", limit=f"at most {LATCHUP_DISTANCE:g} um")
    if n_active.is_empty():
        result.note = "no N+ Activ outside NWell"
        return result
    if ties.is_empty():
        result.note = "no substrate tie"
        result.broken = True
        return result
    distance, rest = farthest_distance(n_active, ties)
    centre = next(rest.each()).bbox().center()
    result.figure = distance * dbu
    result.place = (centre.x * dbu, centre.y * dbu)
    result.broken = distance > round(LATCHUP_DISTANCE / dbu)
    return result


# WIDE-LINE SPACING
def overlap(edge, other):
    """Length of edge that faces other across the gap, in dbu."""
    dx = edge.p2.x - edge.p1.x
    dy = edge.p2.y - edge.p1.y
    length = math.hypot(dx, dy)
    ends = [((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length for point in (other.p1, other.p2)]
    return max(0.0, min(length, max(ends)) - max(0.0, min(ends)))


def spacing(layout, cell, rule):
    dbu = layout.dbu
    metal = shapes(layout, cell, rule.layer)
    source = metal
    for layer in rule.ignore:
        source = source - shapes(layout, cell, layer)

    # Shrinking and growing by half the width keeps the parts wider than it,
    # as in the kit's deck.
    half = round(rule.width / 2 / dbu)
    wide = source.sized(-half).sized(half)
    subject = f"{rule.metal} wider than {rule.width:g} um, run over {rule.run:g} um"
    result = Result(rule.name, subject, limit=f"at least {rule.space:g} um")
    if wide.is_empty():
        result.note = "no line in that class"
        return result

    # The kit's deck checks metal against its wide parts as a second layer,
    # where a wide line's own edge shields a wide neighbour. Every space of
    # the metal is taken here instead, and counts where one of its edges runs
    # along a wide part for longer than the run.
    reach = round(REACH * rule.space / dbu)
    run = round(rule.run / dbu)
    wide_edges = wide.edges()
    closest = None
    for pair in metal.space_check(reach, False, db.Metrics.Euclidian, None, run + 1, None).each():
        for own, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for part in (db.Edges(own) & wide_edges).each():
                if overlap(part, other) > run:
                    candidate = db.EdgePair(part, other)
                    if closest is None or candidate.distance() < closest.distance():
                        closest = candidate
    if closest is None:
        result.note = f"no neighbour within {REACH * rule.space:g} um"
        return result
    result.figure = closest.distance() * dbu
    result.place = (closest.bbox().center().x * dbu, closest.bbox().center().y * dbu)
    result.broken = closest.distance() < round(rule.space / dbu)
    return result


# REPORT
def line(result, digits):
    if result.figure is None:
        text = f"  {result.rule:<7} {result.subject:<48} {result.note}"
        if result.broken:
            text += "  BROKEN"
        return text
    word = "largest" if result.rule == "LU.b" else "smallest"
    figure = f"{word} {result.figure:.{digits}f} um"
    place = f"at ({result.place[0]:.{digits}f}, {result.place[1]:.{digits}f})"
    verdict = "BROKEN" if result.broken else "met"
    return f"  {result.rule:<7} {result.subject:<48} {figure:<22} {place:<26} rule {result.limit:<18} {verdict}"


def check(path):
    layout = read_layout(path)
    digits = max(0, math.ceil(-math.log10(layout.dbu) - 1e-9))
    broken = []
    for cell in layout.top_cells():
        print(f"{path}: cell {cell.name}")
        results = [latchup(layout, cell)] + [spacing(layout, cell, rule) for rule in SPACING_RULES]
        for result in results:
            print(line(result, digits))
            if result.broken:
                broken.append(f"{cell.name} {result.rule}")
    return broken


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing of SG13G2 layouts")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args()

    broken = []
    for path in arguments.gds:
        try:
            broken += check(path)
        except LayoutError as error:
            print(f"rules.py: {error}", file=sys.stderr)
            return 2
    if broken:
        print(f"rules.py: broken: {', '.join(broken)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
