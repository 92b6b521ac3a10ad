import math
import sys
from pathlib import Path

import klayout.db as db

# layers, from the layer table of the SG13G2 Layout Rules (section 2)
ACTIV = (1, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)

LUB_MAX_UM = 20.0
NO_TIE_UM = 1e6
CIRCLE_POINTS = 256

# rule, layer, space, width and run in um
SPACING_RULES = [
    ("M1.e", METAL1, 0.22, 0.3, 1.0),
    ("M1.f", METAL1, 0.6, 10.0, 10.0),
    *[(f"M{n}.{rule}", layer, space, width, run)
      for n, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))
      for rule, space, width, run in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))],
    ("TM2.bR", TOPMETAL2, 5.0, 5.0, 50.0),
]


class LayoutError(Exception):
    pass


def load(path, top_name=None):
    if not Path(path).is_file():
        raise LayoutError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise LayoutError(f"{path} has no top cell")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise LayoutError(f"{path} has several top cells ({names}), name one")
        top = tops[0]

    top.flatten(True)
    return layout, top


def shapes(layout, top, layer):
    return db.Region(top.shapes(layout.layer(*layer))).merged()


def at(layout, box):
    center = box.center()
    return f"({center.x * layout.dbu:.3f}, {center.y * layout.dbu:.3f}) um"


def grown(region, radius):
    if radius <= 0:
        return region.dup()
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    return region.minkowski_sum(circle).merged()


# latch-up
def lub_worst(layout, top, report):
    """Largest distance in um from any point of N+Activ in PWell to the nearest substrate tie."""
    # The regions follow the kit's DRC deck and the derived layers of the layout rules (section 4.2):
    # PWell is everything outside NWell and PWell:block, plus drawn PWell, and N+Activ is Activ
    # without pSD or nSD:block. N+ inside an isolated p-well stays in the check, as that p-well is
    # still PWell by the rules. Its pSD tap does not count as a substrate tie, because nBuLay
    # under an NWell ring separates it from the substrate, so a tie outside the ring must reach it.
    activ = shapes(layout, top, ACTIV)
    if activ.is_empty():
        raise LayoutError("the layout has no Activ")
    extent = db.Region(top.bbox())
    nwell = shapes(layout, top, NWELL)
    pwell = (extent - nwell - shapes(layout, top, PWELL_BLOCK)) + shapes(layout, top, PWELL)
    isolated = shapes(layout, top, NBULAY) & nwell.holes()

    psd = shapes(layout, top, PSD)
    nplus = (activ - psd - shapes(layout, top, NSD_BLOCK)) & pwell
    ties = (activ & psd & pwell) - isolated

    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        report(f"LU.b no substrate tie in the layout, N+ in PWell at {at(layout, nplus.bbox())}")
        return NO_TIE_UM

    # The kit's deck grows ties in 0.5 um octagon steps. The search here grows them by a
    # polygon inscribed in a circle, which reads at most 0.01 % high, never low.
    def uncovered(radius):
        return nplus - grown(ties, radius)

    low, high = 0, math.ceil(1.01 * (nplus + ties).bbox().perimeter() / 2) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle

    limit = round(LUB_MAX_UM / layout.dbu)
    for polygon in uncovered(limit).each():
        report(f"LU.b N+ beyond {LUB_MAX_UM:g} um of a substrate tie at {at(layout, polygon.bbox())}")
    for polygon in uncovered(low).each():
        report(f"LU.b worst point near {at(layout, polygon.bbox())}")
    return high * layout.dbu


# wide-metal spacing
def spacing_violations(layout, top, report):
    """Violations of the wide-line spacing rules, one for each merged marker region and rule."""
    # The check follows the kit's deck: the wide part of a layer is what survives shrinking and
    # regrowing by half the width, and every edge of the layer closer than the space to an edge
    # of the wide part, over a projection longer than the run, is a violation. Two wide lines
    # give two edge pairs for one gap, so markers are merged and each region is counted once.
    # Shielding is turned off, unlike in the deck. With it, two wide lines facing each other give
    # no edge pair at all (two 0.5 um Metal1 lines 0.21 um apart pass the kit's M1.e).
    dbu = layout.dbu
    inductors = shapes(layout, top, IND)
    count = 0
    for rule, layer, space, width, run in SPACING_RULES:
        metal = shapes(layout, top, layer)
        if metal.is_empty():
            continue

        # TM2.bR does not apply within IND, and the kit's deck runs it only with its recommended rules
        source = metal - inductors if layer == TOPMETAL2 else metal
        half = round(width / 2 / dbu)
        wide = source.sized(-half).sized(half)
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian,
                                       None, round((run + 0.001) / dbu), None, False)
        markers = pairs.polygons().merged()

        for polygon in markers.each():
            report(f"{rule} layer {layer[0]}/{layer[1]} space under {space:g} um at {at(layout, polygon.bbox())}")
        count += markers.count()
    return count


def main(arguments):
    if not 1 <= len(arguments) <= 2:
        print("usage: kit_rules.py GDS [TOPCELL]", file=sys.stderr)
        return 2

    def report(line):
        print(line, file=sys.stderr)

    try:
        layout, top = load(*arguments)
        worst = lub_worst(layout, top, report)
        violations = spacing_violations(layout, top, report)
    except LayoutError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1

    print(f"lub_worst_um = {worst:.3f}")
    print(f"spacing_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
