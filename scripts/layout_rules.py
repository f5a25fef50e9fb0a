#!/usr/bin/python3
"""Latch-up tie distance (LU.b) and wide-line metal spacing of a drawn layout, measured on its GDS."""

import argparse
import math
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

# GDS layer and datatype, as in the kit's KLayout layer properties and DRC layer definitions
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# A line wider than width, facing another edge over a run longer than run, needs space beside it.
# The values are those of the kit's rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR.
WideRule = namedtuple("WideRule", "name layer width run space")

WIDE_RULES = [
    WideRule("M1.e", "Metal1", 0.30, 1.0, 0.22),
    WideRule("M1.f", "Metal1", 10.0, 10.0, 0.60),
]
for _level in range(2, 6):
    WIDE_RULES += [
        WideRule(f"M{_level}.e", f"Metal{_level}", 0.39, 1.0, 0.24),  # Mn.e
        WideRule(f"M{_level}.f", f"Metal{_level}", 10.0, 10.0, 0.60),  # Mn.f
    ]
# TM2.bR is not checked inside IND, as in the kit's deck.
WIDE_RULES.append(WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

CIRCLE_SIDES = 512

Violation = namedtuple("Violation", "layer rules x y space required")


class InputError(Exception):
    pass


class Layout:
    """Flattened shapes of one cell and everything below it."""

    def __init__(self, path, top=None):
        path = Path(path)
        if not path.exists():
            raise InputError(f"{path}: no such file")
        if not path.is_file():
            raise InputError(f"{path}: not a file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise InputError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})")
        tops = [cell.name for cell in self.layout.top_cells()]
        if top is None:
            if len(tops) != 1:
                raise InputError(f"{path}: {len(tops)} top cells ({', '.join(tops) or 'none'}), name one with --top")
            top = tops[0]
        if not self.layout.has_cell(top):
            raise InputError(f"{path}: no cell {top} (top cells: {', '.join(tops) or 'none'})")
        self.cell = self.layout.cell(top)
        if self.cell.bbox().empty():
            raise InputError(f"{path}: cell {top} is empty, so there is nothing to measure")
        self.dbu = self.layout.dbu

    def region(self, name):
        layer, datatype = LAYERS[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        region = db.Region(self.cell.begin_shapes_rec(index))
        region.merge()
        return region

    def dbu_of(self, um):
        return int(round(um / self.dbu))


def tie_layers(layout):
    """N+ active in PWell and substrate ties, derived as the kit's DRC deck derives them."""
    activ = layout.region("Activ")
    psd = layout.region("pSD")

    # PWell is the layout's extent outside NWell and PWell.block, less the 1 nm edge of DigiSub.
    chip = db.Region(layout.cell.bbox())
    digisub = layout.region("DigiSub")
    digisub_edge = digisub - digisub.sized(-1)
    pwell = chip - layout.region("PWell.block") - layout.region("NWell") - digisub_edge

    nactiv = activ - (psd + layout.region("nSD.block"))
    pactiv = activ & psd
    return nactiv & pwell, pactiv & pwell


def circle(radius):
    """Polygon with its vertices on a circle, so growth by it never reaches beyond the radius."""
    points = [db.Point(int(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES))),
                       int(round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES))))
              for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def tie_distance(layout):
    """Largest distance in um from N+ active in PWell to the nearest tie (LU.b), and a point that far."""
    nact, ties = tie_layers(layout)
    if nact.is_empty():
        raise InputError("no N+ active outside NWell, so LU.b has nothing to measure")
    if ties.is_empty():
        raise InputError("N+ active outside NWell but no substrate tie (P+ active outside NWell)")

    def uncovered(radius):
        if radius == 0:
            return nact - ties
        return nact - ties.minkowski_sum(circle(radius))

    # Bisect on the radius of Euclidean growth of the ties, to one database unit.
    box = nact.bbox() + ties.bbox()
    low = 0
    high = int(math.ceil(math.hypot(box.width(), box.height()))) + 2
    if not uncovered(high).is_empty():
        raise InputError("ties grown over the whole layout still leave N+ active uncovered")
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle

    farthest = next(uncovered(low).each()).bbox().to_dtype(layout.dbu).center()
    return high * layout.dbu, (farthest.x, farthest.y)


def projection(segment, edge):
    """Length of the part of edge that segment covers when projected onto it."""
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    ends = [((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length for point in (segment.p1, segment.p2)]
    return max(0.0, min(max(ends), length) - max(min(ends), 0.0))


def wide_run(edge, wide_edges, other):
    """Longest run along other of the parts of edge that bound the wide part of the line."""
    return max((projection(part, other) for part in (db.Edges([edge]) & wide_edges).each()), default=0.0)


def wide_spacing(layout):
    """Every place on Metal1 to Metal5 and TopMetal2 where a wide line has less than its space."""
    metals = {rule.layer: layout.region(rule.layer) for rule in WIDE_RULES}
    if all(region.is_empty() for region in metals.values()):
        raise InputError("no shape on Metal1 to Metal5 or TopMetal2, so wide spacing has nothing to measure")
    inductor = layout.region("IND")

    violations = []
    for layer, metal in metals.items():
        if metal.is_empty():
            continue
        markers = db.Region()
        found = []
        for rule in (rule for rule in WIDE_RULES if rule.layer == layer):
            lines = metal - inductor if rule.name == "TM2.bR" else metal

            # The wide part is what an opening by half the width keeps, so a line of exactly that width drops out.
            half = layout.dbu_of(rule.width / 2)
            wide_edges = lines.sized(-half).sized(half).edges()
            if wide_edges.is_empty():
                continue

            # Space and notch check of the whole layer keeps shielding right. Each pair is then held to
            # the run of its wide part alone, which is what the kit's separation from the wide part measures.
            run = layout.dbu_of(rule.run)
            pairs = metal.space_check(layout.dbu_of(rule.space), False, db.Region.Projection, None, run + 1, None)
            for pair in pairs.each():
                longest = max(wide_run(pair.first, wide_edges, pair.second),
                              wide_run(pair.second, wide_edges, pair.first))
                if longest > run:
                    found.append((rule, pair))
                    markers.insert(pair.polygon(0))

        # A gap flagged by both classes of a layer is one place, held to the larger space.
        places = []
        for place in markers.merged().each():
            inside = [(rule, pair) for rule, pair in found if place.inside(pair.bbox().center())]
            center = place.bbox().to_dtype(layout.dbu).center()
            places.append(Violation(
                layer=layer,
                rules=sorted({rule.name for rule, _ in inside}),
                x=center.x,
                y=center.y,
                space=min(pair.distance() for _, pair in inside) * layout.dbu,
                required=max(rule.space for rule, _ in inside)))
        violations += sorted(places, key=lambda place: (place.y, place.x))
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout in GDS")
    parser.add_argument("--top", help="cell to measure (default: the only top cell)")
    arguments = parser.parse_args(argv)
    try:
        layout = Layout(arguments.gds, arguments.top)
        distance, farthest = tie_distance(layout)
        violations = wide_spacing(layout)
    except InputError as error:
        print(f"layout_rules.py: {error}", file=sys.stderr)
        return 1

    print(f"lu_b_distance_um = {distance:.3f}")
    print(f"wide_spacing_violations = {len(violations)}")
    print(f"LU.b: farthest N+ active at ({farthest[0]:.3f}, {farthest[1]:.3f}) um, {distance:.3f} um from a tie")
    for violation in violations:
        print(f"{violation.layer} {'/'.join(violation.rules)}: at ({violation.x:.3f}, {violation.y:.3f}) um,"
              f" space {violation.space:.3f} um, required {violation.required:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
