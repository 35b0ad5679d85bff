# ============================================================================
# ties.py    Reach of the substrate ties over every part of N+ Activ
# ============================================================================
#
# The kit's latch-up rule LU.b holds each part of N+ Activ outside NWell to at
# most 20 um from a substrate tie, p+ Activ in the same p-well. The kit's deck
# flags only a shape of N+ Activ that no tie reaches at all, so a long device
# with one tie at an end passes it. This script reads the rule part by part:
# it grows every tie by a 64-sided polygon inside a 20 um circle and prints
# each piece of N+ Activ left outside, with its centre.
# Usage: ties.py GDS [CELL]; exit 1 on any piece, 2 where it can't judge: a
# file it can't read, a missing cell or a cell with no N+ Activ in a p-well.

import math
import sys

import klayout.db as db

REACH = 20.0    # um, LU.b
SIDES = 64      # the polygon's flats lie within 0.12% of REACH, never beyond it

# layer and datatype
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def far_parts(layout, cell, reach=REACH):
    """Pieces of N+ Activ in the p-well beyond reach (um) of every p+ tie."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    pwell = db.Region(cell.bbox()) - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)
    n_active = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell
    radius = reach / layout.dbu
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])
    reached = ties.minkowski_sum(disc).merged() if not ties.is_empty() else db.Region()
    return (n_active - reached).merged(), n_active.count(), ties.count()


def main():
    if len(sys.argv) < 2:
        print("usage: ties.py GDS [CELL]", file=sys.stderr)
        return 2
    layout = db.Layout()
    try:
        layout.read(sys.argv[1])
    except RuntimeError as error:
        print(f"ties.py: can't read {sys.argv[1]}: {error}", file=sys.stderr)
        return 2
    cell = layout.cell(sys.argv[2]) if len(sys.argv) > 2 else layout.top_cell()
    if cell is None:
        print(f"ties.py: no cell {sys.argv[2]} in {sys.argv[1]}", file=sys.stderr)
        return 2
    far, shapes, ties = far_parts(layout, cell)
    if shapes == 0:
        print(f"ties.py: {cell.name} has no N+ Activ in a p-well to judge", file=sys.stderr)
        return 2
    dbu = layout.dbu
    for piece in sorted(far.each(), key=lambda p: (p.bbox().bottom, p.bbox().left)):
        centre = piece.bbox().center()
        print(f"LU.b: N+ Activ beyond {REACH:g} um of a tie at ({centre.x * dbu:.2f}, {centre.y * dbu:.2f})")
    print(f"{cell.name}: {far.count()} pieces of N+ Activ beyond {REACH:g} um of a tie "
          f"({shapes} shapes of N+ Activ, {ties} ties)")
    return 1 if far.count() else 0


if __name__ == "__main__":
    sys.exit(main())
