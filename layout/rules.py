import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ACTIVE = (1, 0)
CONTACT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
INDUCTOR = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOP_METAL2 = (134, 0)

LATCHUP_NAME = "LU.b"
LATCHUP_LIMIT = 20.0
DISK_SIDES = 512


@dataclass
class SpacingRule:
    name: str
    metal: str
    layer: tuple
    wide: float
    run: float
    space: float
    exempt: tuple = None


# The spacing rules are M1.e, M1.f, Mn.e, Mn.f and TM2.bR of the kit's layout rules
# (SG13G2 Open Source Layout Rules, Rev. 0.4, sections 5.16, 5.17 and 5.25). They take the
# drawing datatype of each metal only, as the kit's deck does, so filler, slit and pin shapes
# are left out. TM2.bR is not checked inside IND (27/0), after note 1 of section 5.25.
SPACING_RULES = (
    [SpacingRule("M1.e", "Metal1", METAL1, 0.3, 1.0, 0.22)]
    + [SpacingRule(f"M{n}.e", f"Metal{n}", layer, 0.39, 1.0, 0.24)
       for n, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))]
    + [SpacingRule(f"M{n}.f", f"Metal{n}", layer, 10.0, 10.0, 0.6)
       for n, layer in ((1, METAL1), (2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))]
    + [SpacingRule("TM2.bR", "TopMetal2", TOP_METAL2, 5.0, 50.0, 5.0, exempt=INDUCTOR)]
)


class LayoutError(Exception):
    pass


@dataclass
class Result:
    name: str
    figure: str
    violations: list


class Drawing:
    def __init__(self, path, cell_name):
        self.layout = read_layout(path)
        self.cell = pick_cell(self.layout, cell_name)
        self.dbu = self.layout.dbu
        self.layers = {}

    def shapes(self, layer):
        if layer not in self.layers:
            index = self.layout.find_layer(*layer)
            self.layers[layer] = (db.Region() if index is None
                                  else db.Region(self.cell.begin_shapes_rec(index)))
        return self.layers[layer]

    def extent(self):
        return db.Region(self.cell.bbox().enlarged(1, 1))

    def units(self, microns):
        return round(microns / self.dbu)

    def microns(self, units):
        return units * self.dbu

    def point(self, point):
        return f"({self.microns(point.x):.3f}, {self.microns(point.y):.3f})"

    def span(self, box):
        return f"{self.point(box.p1)} to {self.point(box.p2)}"


def read_layout(path):
    if not Path(path).exists():
        raise LayoutError(f"cannot read {path}: no such file")
    if not Path(path).is_file():
        raise LayoutError(f"cannot read {path}: not a file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {str(error).removesuffix(' in Layout.read')}")
    return layout


def pick_cell(layout, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise LayoutError(f"no cell named {name}")
        return cell
    tops = layout.top_cells()
    if not tops:
        raise LayoutError("the file holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise LayoutError(f"{len(tops)} top cells ({names}), name one with --cell")
    return tops[0]


# The latch-up layers follow the kit's layout rules (SG13G2 Open Source Layout Rules,
# Rev. 0.4), section 4.2 on special layer configuration and section 7.2.2 on rule LU.b,
# with the layer numbers of its layer table in section 2.
# PWell is the chip outside NWell (31/0) and PWell:block (46/21), plus PWell:drawing (46/0).
# The n implant is the chip outside pSD (14/0) and nSD:block (7/21), plus nSD:drawing (7/0).
# N+ Activ outside a well is Activ (1/0) in both, that is Activ not under pSD or
# nSD:block, outside NWell and PWell:block.
# A substrate tie is Activ under pSD in PWell that is not N+ Activ, and a tie counts
# only when a Cont (6/0) under Metal1 (8/0) overlaps it, since an uncontacted P+ Activ
# ties nothing to the supply. The distance runs from every point of that N+ Activ to the
# nearest point of a tie's Activ.
def well_free_n_plus(drawing):
    chip = drawing.extent()
    p_well = (chip - drawing.shapes(NWELL) - drawing.shapes(PWELL_BLOCK)) | drawing.shapes(PWELL)
    n_implant = (chip - drawing.shapes(PSD) - drawing.shapes(NSD_BLOCK)) | drawing.shapes(NSD)
    return drawing.shapes(ACTIVE) & n_implant & p_well, p_well


def substrate_ties(drawing, n_plus, p_well):
    p_plus = (drawing.shapes(ACTIVE) & drawing.shapes(PSD) & p_well) - n_plus
    contacts = drawing.shapes(CONTACT) & drawing.shapes(METAL1)
    return p_plus.overlapping(contacts)


def disk(radius):
    # Put the sides, not the corners, on the circle, so that the disk holds the true
    # circle and a distance along an axis stays exact.
    corner = radius / math.cos(math.pi / DISK_SIDES)
    points = []
    for side in range(DISK_SIDES):
        angle = 2 * math.pi * (side + 0.5) / DISK_SIDES
        points.append(db.Point(round(corner * math.cos(angle)), round(corner * math.sin(angle))))
    return db.Polygon(points)


def within_reach(ties, radius):
    # Grow each tie edge by a disk instead of the whole tie, which is much faster
    # for ring ties with holes.
    reach = db.Region()
    reach += ties
    if radius > 0:
        circle = disk(radius)
        for edge in ties.edges().each():
            reach.insert(circle.minkowski_sum(edge, False))
    return reach.merged()


def farthest_distance(area, ties, low, high):
    # Bisect on the radius and keep only the N+ Activ left uncovered, since the farthest
    # point lies there, which also narrows the ties to grow.
    while high - low > 1:
        middle = (low + high) // 2
        window = db.Region(area.bbox().enlarged(middle, middle))
        rest = area - within_reach(ties.interacting(window), middle)
        if rest.is_empty():
            high = middle
        else:
            low, area = middle, rest
    return high, area.bbox().center()


def check_latchup(drawing):
    n_plus, p_well = well_free_n_plus(drawing)
    if n_plus.is_empty():
        return Result(LATCHUP_NAME, "no N+ Activ lies outside a well", [])
    ties = substrate_ties(drawing, n_plus, p_well)
    if ties.is_empty():
        violations = [f"violation at {drawing.span(polygon.bbox())}: N+ Activ with no substrate tie"
                      for polygon in n_plus.each()]
        return Result(LATCHUP_NAME, "N+ Activ lies outside a well and there is no substrate tie",
                      violations)

    # uncovered at the limit
    limit = drawing.units(LATCHUP_LIMIT)
    rest = n_plus - within_reach(ties, limit)
    if rest.is_empty():
        distance, location = farthest_distance(n_plus, ties, 0, limit)
    else:
        box = n_plus.bbox() + ties.bbox()
        upper = math.ceil(math.hypot(box.width(), box.height()))
        distance, location = farthest_distance(rest, ties, limit, upper)
    figure = (f"largest distance from N+ Activ outside a well to a substrate tie is "
              f"{drawing.microns(distance):.3f} um at {drawing.point(location)}, "
              f"limit {LATCHUP_LIMIT:g} um")
    violations = [f"violation at {drawing.span(polygon.bbox())}: N+ Activ more than "
                  f"{LATCHUP_LIMIT:g} um from a substrate tie" for polygon in rest.each()]
    return Result(LATCHUP_NAME, figure, violations)


def facing_spaces(metal, wide_edges, distance, rule, drawing):
    pairs = wide_edges.separation_check(metal.edges(), distance, False, db.Edges.Euclidian, None,
                                        drawing.units(rule.run) + 1, None)
    if rule.exempt is not None:
        pairs = pairs.not_inside(drawing.shapes(rule.exempt))
    unique = {}
    for pair in pairs.each():
        key = tuple(sorted(edge_key(edge) for edge in (pair.first, pair.second)))
        unique.setdefault(key, pair)
    return [unique[key] for key in sorted(unique)]


def edge_key(edge):
    return tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))


def parallel_run(pair):
    first, second = pair.first, pair.second
    length = first.length()
    along = [((point.x - first.p1.x) * first.dx() + (point.y - first.p1.y) * first.dy()) / length
             for point in (second.p1, second.p2)]
    return max(0.0, min(length, max(along)) - max(0.0, min(along)))


def check_spacing(drawing, rule):
    # A line is wide where the merged metal outlasts shrinking and regrowing by half the
    # width limit. The space runs from the outer edges of that part to any facing edge of
    # the merged metal, on another shape or across a notch of the same one.
    metal = drawing.shapes(rule.layer)
    half = drawing.units(rule.wide / 2)
    wide = metal.sized(-half).sized(half)
    line = f"{rule.metal} line wider than {rule.wide:g} um"
    if rule.exempt is not None:
        line += " outside IND"
    if wide.is_empty():
        return Result(rule.name, f"no {line}", [])
    wide_edges = wide.edges() & metal.edges()

    # Search up to twice the limit, so that a clean layout still shows its smallest space.
    search = 2 * drawing.units(rule.space)
    nearby = facing_spaces(metal, wide_edges, search, rule, drawing)
    if not nearby:
        return Result(rule.name, f"no space under {drawing.microns(search):g} um runs for more than "
                      f"{rule.run:g} um beside a {line}", [])
    smallest = min(pair.distance() for pair in nearby)
    figure = (f"smallest space beside a {line} over a run of more than {rule.run:g} um is "
              f"{drawing.microns(smallest):.3f} um, limit {rule.space:g} um")
    violations = [f"violation at {drawing.span(pair.bbox())}: space "
                  f"{drawing.microns(pair.distance()):.3f} um over a run of "
                  f"{drawing.microns(parallel_run(pair)):.3f} um"
                  for pair in facing_spaces(metal, wide_edges, drawing.units(rule.space), rule, drawing)]
    return Result(rule.name, figure, violations)


def report(results):
    width = max(len(result.name) for result in results) + 2
    for result in results:
        print(f"{result.name:<{width}}{result.figure}")
    for result in results:
        for violation in result.violations:
            print(f"{result.name:<{width}}{violation}")
    for result in results:
        count = len(result.violations)
        print(f"{result.name:<{width}}{count} violation{'' if count == 1 else 's'}")


def parse_arguments():
    parser = argparse.ArgumentParser(
        description="Measure rule LU.b and the wide-line spacing rules on a GDS file.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="cell to check, by default the single top cell")
    return parser.parse_args()


def main():
    arguments = parse_arguments()
    try:
        drawing = Drawing(arguments.gds, arguments.cell)
    except LayoutError as error:
        print(f"rules.py: error: {error}", file=sys.stderr)
        return 2
    results = [check_latchup(drawing)] + [check_spacing(drawing, rule) for rule in SPACING_RULES]
    report(results)
    return 1 if any(result.violations for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
