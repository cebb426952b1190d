#!/usr/bin/env python3
"""Latch-up rule LU.b on a drawn cell: every part of N+ active outside the n-well lies within
20 um of a substrate tie (p+ active outside the n-well), measured as a Euclidean distance.

The kit's rule deck flags an N+ active shape only when no part of it comes within 20 um of a
tie, so a long device with ties at its two ends passes there while its middle is too far.

    latchup.py CELL.gds        prints each part that is too far and exits 1; exits 0 when none is
"""

import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
REACH_UM = 20.0

# the reach polygon's corners lie on the circle, so its sides fall at most 0.12% inside it and a
# part just inside 20 um may be reported, never one beyond it passed
REACH_POINTS = 64


def too_far(layout: db.Layout, cell: db.Cell) -> db.Region:
    """Parts of N+ active outside the n-well farther than REACH_UM from every substrate tie."""
    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))

    active, p_implant, well = region(ACTIV), region(PSD), region(NWELL)
    n_active = (active - p_implant) - well
    ties = (active & p_implant) - well
    reach = round(REACH_UM / layout.dbu)
    disc = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), REACH_POINTS)
    return n_active - ties.minkowski_sum(disc)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: latchup.py CELL.gds")
    layout = db.Layout()
    try:
        layout.read(argv[1])
    except RuntimeError as error:
        raise SystemExit(f"latchup.py: cannot read {argv[1]}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"latchup.py: {argv[1]} has {len(tops)} top cells, expected one")
    found = too_far(layout, tops[0])
    for part in found.each():
        box = part.bbox().to_dtype(layout.dbu)
        print(f"LU.b: N+ active from ({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f}) "
              f"is more than {REACH_UM:g} um from a substrate tie")
    print(f"LU.b: {found.count()} part(s) of N+ active outside the n-well more than {REACH_UM:g} um "
          f"from a substrate tie in {tops[0].name}")
    return 1 if found.count() else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
