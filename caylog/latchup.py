"""Largest distance from any part of N+Activ in the p-well to a substrate tie, on a GDS.

The kit's rule LU.b: no portion of N+Activ inside the p-well may lie farther than LU_b
(20 um) from a pSD tie in the p-well. The kit's deck tests it by interaction, so a long
finger passes there when one end of it reaches a tie. This measures every part:

    N+Activ  = Activ - (pSD + nSD:block), inside the p-well
    tie      = Activ * pSD, inside the p-well
    p-well   = everything - NWell - PWell:block
    distance = the least radius r at which N+Activ - (tie (+) disc(r)) is empty

(+) is the Minkowski sum. The disc is a 64-gon inscribed in the circle, so the distance is
never under the true one, by at most 0.12 %, and r is found by bisection to 5 nm.
"""

import argparse
import json
import math
import os
import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL, NSD_BLOCK, PWELL_BLOCK = (1, 0), (14, 0), (31, 0), (7, 21), (46, 21)
RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
SIDES = 64
STEP = 5  # nm, the bisection's end


class LayoutError(Exception):
    pass


def rule(path=None):
    """LU_b in um, from the kit's DRC rule values"""
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise LayoutError("PDK_ROOT is not set")
        path = Path(root) / RULES
    try:
        value = json.loads(Path(path).read_text())["drc_rules"]["LU_b"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LayoutError(f"no LU_b in {path}: {error}") from None
    return float(value)


def regions(gds, cell):
    """(N+Activ, ties) of the cell, flattened, in database units of 1 nm"""
    if not Path(gds).is_file():
        raise LayoutError(f"no such GDS: {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LayoutError(f"{gds}: {error}") from None
    if abs(layout.dbu - 0.001) > 1e-12:
        raise LayoutError(f"{gds}: database unit {layout.dbu} um, not 1 nm")
    top = layout.cell(cell)
    if top is None:
        raise LayoutError(f"{gds}: no cell {cell}")

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    activ, psd = region(ACTIV), region(PSD)
    outside = region(NWELL) + region(PWELL_BLOCK)
    nact = (activ - psd - region(NSD_BLOCK) - outside).merged()
    ties = ((activ & psd) - outside).merged()
    if nact.is_empty():
        raise LayoutError(f"{gds}: cell {cell} has no N+Activ in the p-well")
    if ties.is_empty():
        raise LayoutError(f"{gds}: cell {cell} has no substrate tie")
    return nact, ties


def disc(radius):
    corners = [db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                        round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    return db.Polygon(corners)


def beyond(nact, ties, radius):
    """parts of N+Activ farther than radius (nm) from every tie"""
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(disc(radius), True))
    return nact - reach.merged()


def worst(nact, ties):
    """the largest distance in um from a part of N+Activ to its nearest tie"""
    box = nact.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + STEP
    while high - low > STEP:
        middle = (low + high) // 2
        if beyond(nact, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high / 1000


def main(argv=None):
    parser = argparse.ArgumentParser(description="largest distance from N+Activ to a substrate tie (LU.b)")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--rules", help="the kit's DRC rule values (default under PDK_ROOT)")
    args = parser.parse_args(argv)
    try:
        limit = rule(args.rules)
        nact, ties = regions(args.gds, args.cell)
        distance = worst(nact, ties)
        far = beyond(nact, ties, round(limit * 1000))
    except LayoutError as error:
        print(f"latchup: error: {error}", file=sys.stderr)
        return 2
    for part in far.each():
        box = part.bbox()
        print(f"latchup: N+Activ beyond {limit:g} um of a tie at ({box.left / 1000:.3f}, {box.bottom / 1000:.3f})"
              f" to ({box.right / 1000:.3f}, {box.top / 1000:.3f}) um")
    verdict = "beyond" if far.count() else "within"
    print(f"latchup: {args.cell} {verdict} LU.b, largest distance from N+Activ to a tie {distance:.2f} um"
          f" (limit {limit:g} um), {nact.count()} N+Activ shapes, {ties.count()} ties")
    return 1 if far.count() else 0


if __name__ == "__main__":
    sys.exit(main())
