#!/usr/bin/env python3
"""LU.b and the wide-line spacing rules of IHP SG13G2, measured on a GDS."""

import argparse
import math
import os
import sys

try:
    import klayout.db as db
except ImportError:
    print("rules.py: this Python has no klayout module; run it with $PYTHON_EXE", file=sys.stderr)
    sys.exit(2)

# layers of sg13g2.lyp and the deck's layers_def.drc
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

LU_B_UM = 20.0
# inscribed polygon: reach falls short by 6 nm at most at 20 um, so a miss errs strict
CIRCLE_POINTS = 128

# wide-line spacing: layer, rule, least space, line wider than, run above (um)
WIDE_RULES = [
    ("Metal1", "M1.e", 0.22, 0.3, 1.0),
    ("Metal1", "M1.f", 0.6, 10.0, 10.0),
    ("Metal2", "M2.e", 0.24, 0.39, 1.0),
    ("Metal2", "M2.f", 0.6, 10.0, 10.0),
    ("Metal3", "M3.e", 0.24, 0.39, 1.0),
    ("Metal3", "M3.f", 0.6, 10.0, 10.0),
    ("Metal4", "M4.e", 0.24, 0.39, 1.0),
    ("Metal4", "M4.f", 0.6, 10.0, 10.0),
    ("Metal5", "M5.e", 0.24, 0.39, 1.0),
    ("Metal5", "M5.f", 0.6, 10.0, 10.0),
    # the kit's deck leaves out lines under IND; the coil is what this rule is for here
    ("TopMetal2", "TM2.bR", 5.0, 5.0, 50.0),
]

GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    """An input on which the rules cannot be measured."""


def load(path, name):
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing")
    layout = db.Layout()
    try:
        with open(path, "rb") as handle:
            if handle.read(4) != GDS_HEADER:
                raise InputError(f"{path}: not a GDS file")
        layout.read(path)
    except (OSError, RuntimeError) as error:
        raise InputError(f"{path}: unreadable: {error}") from None
    if name:
        top = layout.cell(name)
        if top is None:
            raise InputError(f"{path}: no cell {name}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path}: {len(tops)} top cells, name one with --cell")
    return layout, tops[0]


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


# LU.b

def reach(ties, radius):
    """Everything within radius (dbu) of a tie."""
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    return ties.minkowski_sum(circle).merged()


def farthest(region, ties):
    """Largest distance (dbu) of a point of region from a tie, and where that point is."""
    if ties.is_empty():
        return math.inf, region.bbox().center()
    # a tie further than high from the region is no point's nearest: clip to keep it quick
    low, high = 0, 1024
    while not (region - reach(ties & region.sized(high), high)).is_empty():
        low, high = high, 2 * high
    near = ties & region.sized(high)
    while high - low > 1:
        middle = (low + high) // 2
        if (region - reach(near, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high, (region - reach(near, low)).bbox().center()


def lu_b(layout, top):
    dbu = layout.dbu
    activ = shapes(layout, top, ACTIV)
    # p-well is all that is neither NWell nor PWell.block, as in the kit's deck
    no_pwell = shapes(layout, top, NWELL) + shapes(layout, top, PWELL_BLOCK)
    nplus = activ - shapes(layout, top, PSD) - shapes(layout, top, NSD_BLOCK) - no_pwell
    # the deck takes any p+ Activ in p-well as a tie; here it needs a contact too
    ties = ((activ & shapes(layout, top, PSD)) - no_pwell).interacting(shapes(layout, top, CONT))
    worst = farthest(nplus, ties)[0] * dbu if not nplus.is_empty() else 0.0
    # regions with a part beyond reach
    beyond = nplus.interacting(nplus - reach(ties, round(LU_B_UM / dbu)))
    violations = []
    for polygon in beyond.each():
        distance, where = farthest(db.Region(polygon), ties)
        violations.append((distance * dbu - LU_B_UM,
                           f"Activ LU.b at ({where.x * dbu:.3f}, {where.y * dbu:.3f}) um:"
                           f" N+ {distance * dbu:.3f} um from a tie, at most {LU_B_UM:g}"))
    figures = {"lu_b_nplus_regions": nplus.count(), "lu_b_ties": ties.count(),
               "lu_b_worst_um": round(worst, 3), "lu_b_violations": len(violations)}
    return figures, violations


# wide-line spacing

def wide_space(layout, top):
    dbu = layout.dbu
    counts = {f"wide_space_{layer.lower()}": 0 for layer in METALS}
    violations = []
    for layer, rule, space, width, run in WIDE_RULES:
        metal = shapes(layout, top, METALS[layer])
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        # run above: one dbu past the limit, as the kit's deck does; the wide
        # part's edges lie on the metal's own, so shielding would hide every gap
        pairs = metal.separation_check(wide, round(space / dbu), shielded=False,
                                       min_projection=round(run / dbu) + 1)
        # both lines of a wide pair report the same gap
        for gap in pairs.polygons().merged().each():
            measured = min(pair.distance() for pair in pairs.each()
                           if gap.bbox().contains(pair.bbox().center())) * dbu
            where = gap.bbox().center()
            violations.append((space - measured,
                               f"{layer} {rule} at ({where.x * dbu:.3f}, {where.y * dbu:.3f}) um:"
                               f" space {measured:.3f} um, at least {space:g}"))
            counts[f"wide_space_{layer.lower()}"] += 1
    return {"wide_space_violations": len(violations), **counts}, violations


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only one)")
    args = parser.parse_args(argv)
    try:
        layout, top = load(args.gds, args.cell)
        needed = [ACTIV, *METALS.values()]
        if all(shapes(layout, top, layer).is_empty() for layer in needed):
            raise InputError(f"{args.gds}: cell {top.name} has no Activ and no metal")
    except InputError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2
    lu_figures, lu_violations = lu_b(layout, top)
    space_figures, space_violations = wide_space(layout, top)
    for name, value in {**lu_figures, **space_figures}.items():
        print(f"{name} = {value}")
    # worst first: furthest past its limit
    violations = sorted(lu_violations + space_violations, key=lambda violation: -violation[0])
    for _, text in violations:
        print(text)
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
