#!/usr/bin/env python3
"""Latch-up rule LU.b of SG13G2, read part by part, on drawn cells.

The rule: no part of an N+ active outside NWell may lie more than 20 um from a substrate tie.
The kit's KLayout deck, which the sign-off DRC runs, flags an N+ active only when no part of
it comes within 20 um of a tie, so a long active with one end near a tap passes there. This
check grows every tie by 20 um and reports each piece of N+ active left outside.

    python3 scripts/latchup.py build/gds/core.gds build/gds/comparator.gds build/gds/dac.gds

Exit 0 when every part of every cell is within reach, 1 when any is not, 2 when a file can't be
read or holds no active at all.
"""

import math
import sys

import klayout.db as db

REACH_UM = 20.0
# The tie is grown by a polygon inscribed in the 20 um circle, so the check errs to the strict
# side by at most REACH_UM * (1 - cos(pi / SIDES)), 1.5 nm here.
SIDES = 256
ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)


class LayoutError(Exception):
    pass


def far_parts(path):
    """Pieces of N+ active outside NWell farther than REACH_UM from every substrate tie, as boxes in um."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, one expected")

    def region(layer):
        return db.Region(tops[0].begin_shapes_rec(layout.layer(*layer))).merged()

    activ, psd, nwell, cont = region(ACTIV), region(PSD), region(NWELL), region(CONT)
    if activ.is_empty():
        raise LayoutError(f"{path}: no Activ (1/0) in the cell")
    ties = ((activ & psd) - nwell).interacting(cont)
    n_active = (activ - psd) - nwell
    radius = round(REACH_UM / layout.dbu)
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                  round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    far = (n_active - reach).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in far.each()], n_active.count(), ties.count()


def main(paths):
    if not paths:
        print("usage: latchup.py CELL.gds ...", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            parts, actives, ties = far_parts(path)
        except LayoutError as error:
            print(f"latchup: {error}", file=sys.stderr)
            return 2
        print(f"latchup LU.b {path}: {actives} N+ actives, {ties} substrate ties, "
              f"{len(parts)} parts beyond {REACH_UM:g} um")
        for box in parts:
            print(f"  beyond reach: ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})")
        if parts:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
