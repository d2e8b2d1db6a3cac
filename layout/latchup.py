"""Latch-up tie spacing of a drawn SG13G2 layout (rule LU.b of the kit's layout rules).

Every part of N+Activ outside NWell must lie within 20 um of a substrate tie (pSD Activ
outside NWell). The kit's KLayout deck, which signoff's drc runs, flags an N+Activ shape
only when no part of it is within that reach, so a long device with one end near a tie
passes there. This measures each part: N+Activ less the ties grown by 20 um, the growth
being a Minkowski sum with a 64-sided polygon whose corners lie on the 20 um circle. Between
its corners the polygon reaches cos(pi/64) of the radius, so a distance may read up to
0.12 % longer than it is, never shorter.

usage: latchup.py GDS [CELL]
Exit 0 when every part lies within 20 um, printing the largest distance from any part to
its nearest tie, rounded up to 0.05 um; 1 when parts lie further, each listed by its
centre; 2 when the file can't be read, the cell is not found or it holds no N+Activ.
"""
import math
import sys

import klayout.db as db

REACH_UM = 20.0
STEP_UM = 0.05
SIDES = 64

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)


class LayoutError(Exception):
    pass


def regions(path, cell_name=None):
    """N+Activ in the p-well and the substrate ties of one cell, flattened."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: can't be read as a layout ({error})") from None
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, name one")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell {cell_name}")

    def layer(number, datatype):
        return db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()

    activ = layer(*ACTIV)
    psd = layer(*PSD)
    pwell = db.Region(cell.bbox().enlarged(1, 1)) - layer(*PWELL_BLOCK) - layer(*NWELL)
    nactiv = (activ - psd - layer(*NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell
    if nactiv.is_empty():
        raise LayoutError(f"{path}: no N+Activ outside NWell in {cell.name}")
    return nactiv, ties, layout.dbu


def beyond(nactiv, ties, reach, dbu):
    """Parts of N+Activ further than reach (um) from every tie."""
    radius = reach / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                  round(radius * math.sin(2 * math.pi * k / SIDES)))
                         for k in range(SIDES)])
    return nactiv - ties.minkowski_sum(circle)


def largest_distance(nactiv, ties, dbu):
    """Smallest reach, in steps of STEP_UM up to REACH_UM, that leaves no part beyond."""
    low, high = 0, round(REACH_UM / STEP_UM)
    while low < high:
        middle = (low + high) // 2
        if beyond(nactiv, ties, middle * STEP_UM, dbu).is_empty():
            high = middle
        else:
            low = middle + 1
    return low * STEP_UM


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: latchup.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        nactiv, ties, dbu = regions(argv[1], argv[2] if len(argv) == 3 else None)
    except LayoutError as error:
        print(f"latchup: {error}", file=sys.stderr)
        return 2
    far = beyond(nactiv, ties, REACH_UM, dbu).merged()
    shapes = nactiv.count()
    if not far.is_empty():
        parts = "1 part of N+Activ outside NWell lies" if far.count() == 1 else \
            f"{far.count()} parts of N+Activ outside NWell lie"
        print(f"LU.b: {parts} more than "
              f"{REACH_UM:g} um from a substrate tie ({shapes} N+Activ shapes, {ties.count()} ties):")
        for part in far.each():
            centre = part.bbox().center()
            print(f"  at ({centre.x * dbu:.2f}, {centre.y * dbu:.2f})")
        return 1
    print(f"LU.b: every part of N+Activ outside NWell lies within "
          f"{largest_distance(nactiv, ties, dbu):.2f} um of a substrate tie "
          f"(at most {REACH_UM:g}; {shapes} N+Activ shapes, {ties.count()} ties)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
