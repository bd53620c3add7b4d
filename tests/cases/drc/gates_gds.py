"""Test helper for tests/test_drc.tcl: writes a small GDS, made up for the
test, on which signoff/drc_rings.py must tell rings from open gates and
give each gate region its instance.

    gates_gds.py OUT.gds

Top cell "gates" holds, on diff 65/20, nsdm 93/44 and poly 66/20 (um):
  cell "ringcell": a 1.2 x 1.2 n-diffusion with a poly ring 0.15 wide
      around a 0.30 hole (a closed ring around inner diffusion), placed
      twice: instance 1 at (0, 0) as it is, instance 2 at (10, 0)
      mirrored about the y axis (the cell origin at x = 10);
  cell "holecell": the same poly ring, over a diffusion that has a hole
      where the ring's hole is (no inner diffusion: an open gate region),
      instance 3 at (0, 10);
  cell "lcell": an L-shaped poly strip crossing a diffusion (a bent
      two-edge gate: open), instance 4 at (0, 20);
  cells "polyonly" and "diffonly": a ring of poly alone and a diffusion
      alone, placed over each other at (10, 10) as instances 5 and 6: a
      ring that only forms across the two instances (no instance owns it);
  in the top cell itself, a ring drawn flat at (10, 20): no instance.
"""
import sys

import klayout.db as db

POLY, DIFF, NSDM = (66, 20), (65, 20), (93, 44)


def main(out):
    ly = db.Layout()
    ly.dbu = 0.001
    lp, ld, ln = (ly.layer(*x) for x in (POLY, DIFF, NSDM))

    def box(cell, layer, x1, y1, x2, y2):
        cell.shapes(layer).insert(db.DBox(x1, y1, x2, y2))

    def diff(cell, x0=0.0, y0=0.0):
        box(cell, ld, x0, y0, x0 + 1.2, y0 + 1.2)
        box(cell, ln, x0 - 0.125, y0 - 0.125, x0 + 1.325, y0 + 1.325)

    def ring(cell, x0=0.0, y0=0.0):
        # outer edge 0.3 to 0.9, inner 0.45 to 0.75, arm up from the left side
        for b in ((0.3, 0.3, 0.9, 0.45), (0.3, 0.75, 0.9, 0.9), (0.3, 0.45, 0.45, 0.75),
                  (0.75, 0.45, 0.9, 0.75), (0.3, 0.9, 0.45, 1.35)):
            box(cell, lp, x0 + b[0], y0 + b[1], x0 + b[2], y0 + b[3])

    ringcell = ly.create_cell("ringcell")
    diff(ringcell)
    ring(ringcell)
    holecell = ly.create_cell("holecell")
    r = db.Region(db.Box(0, 0, 1200, 1200)) - db.Region(db.Box(450, 450, 750, 750))
    holecell.shapes(ld).insert(r)
    box(holecell, ln, -0.125, -0.125, 1.325, 1.325)
    ring(holecell)
    lcell = ly.create_cell("lcell")
    diff(lcell)
    box(lcell, lp, 0.3, -0.15, 0.45, 0.75)
    box(lcell, lp, 0.3, 0.6, 1.35, 0.75)
    polyonly = ly.create_cell("polyonly")
    ring(polyonly)
    diffonly = ly.create_cell("diffonly")
    diff(diffonly)

    top = ly.create_cell("gates")
    place = [(ringcell, db.Trans(db.Trans.R0, 0, 0)),
             (ringcell, db.Trans(db.Trans.M90, 10000, 0)),
             (holecell, db.Trans(db.Trans.R0, 0, 10000)),
             (lcell, db.Trans(db.Trans.R0, 0, 20000)),
             (polyonly, db.Trans(db.Trans.R0, 10000, 10000)),
             (diffonly, db.Trans(db.Trans.R0, 10000, 10000))]
    for c, t in place:
        top.insert(db.CellInstArray(c.cell_index(), t))
    diff(top, 10.0, 20.0)
    ring(top, 10.0, 20.0)
    ly.write(out)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: gates_gds.py OUT.gds")
    main(sys.argv[1])
