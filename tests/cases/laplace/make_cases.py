#!/usr/bin/env python3
"""Writes the self-written test inputs of tests/test_laplace.tcl.

    build/eltenv/bin/python tests/cases/laplace/make_cases.py OUTDIR

Every case is drawn here from the numbers below (um, database unit 1 nm),
on poly 66/20 and diffusion 65/20, one top cell per file named after the
file, unless the case says otherwise.  GDS files are not committed (the
repository ignores *.gds); this script is, and the test runs it into
build/tests/laplace/.  It imports nothing from the project.
"""
import math
import os
import sys

import klayout.db as kdb

POLY = (66, 20)
DIFF = (65, 20)


def pts(seq):
    return [kdb.DPoint(x, y) for x, y in seq]


def circle(r, n):
    return pts((r * math.cos(2 * math.pi * i / n), r * math.sin(2 * math.pi * i / n)) for i in range(n))


def ring(outer, inner):
    p = kdb.DPolygon(outer)
    p.insert_hole(inner)
    return p


def square(h):
    """the corner points of the axis-aligned square of half side h"""
    return pts([(-h, -h), (h, -h), (h, h), (-h, h)])


def diamond(a):
    """the square of half diagonal a, turned by 45 degrees (four 45-degree edges)"""
    return pts([(a, 0), (0, a), (-a, 0), (0, -a)])


def octagon(a, c):
    """the octagon of half width a whose corners are cut by c (45-degree edges)"""
    return pts([(a, -a + c), (a, a - c), (a - c, a), (-a + c, a),
                (-a, a - c), (-a, -a + c), (-a + c, -a), (a - c, -a)])


def box(x1, y1, x2, y2):
    return kdb.DPolygon(kdb.DBox(x1, y1, x2, y2))


def write(path, cells):
    """cells: {name: {(layer, dt): [DPolygon, ...]}}; the first cell is the top
    unless a cell lists ('inst', name) entries."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    made = {}
    for name in cells:
        made[name] = ly.create_cell(name)
    for name, layers in cells.items():
        for key, shapes in layers.items():
            if key == "inst":
                for child in shapes:
                    made[name].insert(kdb.DCellInstArray(made[child].cell_index(), kdb.DTrans()))
                continue
            li = ly.layer(*key)
            for s in shapes:
                made[name].shapes(li).insert(s)
    ly.write(path)


def one(path, poly, diff):
    name = os.path.splitext(os.path.basename(path))[0]
    write(path, {name: {POLY: poly, DIFF: diff}})


# ---- the numbers of each case
N_CIRCLE = 256          # vertices of each circle of an annulus
ANNULI = {              # name: (R1, R2); exact W/L = 2 pi / ln(R2/R1)
    "annulus_r15": (0.50, 0.75),
    "annulus_r30": (0.30, 0.90),
}
STRAIGHT = {            # name: (W, L, drain side); exact W/L = W / L
    "straight_w100_l015": (1.00, 0.15, "left"),
    "straight_w042_l050": (0.42, 0.50, "left"),
    "straight_w042_l050_mirror": (0.42, 0.50, "right"),
}
SQUARES = {             # name: (inner side d, L); a square ring, no arm
    "square_d030_l015": (0.30, 0.15),
    "square_d200_l015": (2.00, 0.15),
}
ARM = (0.30, 0.15, 0.15)  # square ring d, L and exit-arm width


def main(out):
    os.makedirs(out, exist_ok=True)
    big = box(-3, -3, 3, 3)
    for name, (r1, r2) in ANNULI.items():
        one(f"{out}/{name}.gds", [ring(circle(r2, N_CIRCLE), circle(r1, N_CIRCLE))], [big])
    # the same annulus over a diffusion that covers only y >= 0: the cut
    # y = 0 is a line of symmetry of the full annulus, so with no flux
    # through it the exact W/L is pi / ln(R2/R1)
    r1, r2 = ANNULI["annulus_r15"]
    one(f"{out}/half_annulus_r15.gds", [ring(circle(r2, N_CIRCLE), circle(r1, N_CIRCLE))], [box(-3, 0, 3, 3)])
    for name, (w, l, side) in STRAIGHT.items():
        # poly across a diffusion strip; the drain (the smaller piece) on `side`
        small, large = 0.30, 0.60
        if side == "left":
            x0, x1 = -small, l + large
        else:
            x0, x1 = -large, l + small
        one(f"{out}/{name}.gds", [box(0, -0.13, l, w + 0.13)], [box(x0, 0, x1, w)])
    for name, (d, l) in SQUARES.items():
        h = d / 2
        one(f"{out}/{name}.gds", [ring(square(h + l), square(h))], [box(-h - l - 0.5, -h - l - 0.5, h + l + 0.5, h + l + 0.5)])
    # the same ring as square_d030_l015 up to scale, turned by 45 degrees:
    # half diagonals 0.30 and 0.60 give d = 0.3 sqrt2, L = 0.15 sqrt2, d/L = 2
    one(f"{out}/diamond_a030_a060.gds", [ring(diamond(0.60), diamond(0.30))], [big])
    # 45-degree (octagonal) rings: inner half width a, corner cut c, ring width L
    # on every edge (the cut grows by L (2 - sqrt2)); snapped to the 1 nm grid
    for name, (a, c, l) in {"octagon_a030_l015": (0.30, 0.12, 0.15),
                            "octagon_a100_l025": (1.00, 0.40, 0.25)}.items():
        one(f"{out}/{name}.gds", [ring(octagon(a + l, c + l * (2 - math.sqrt(2))), octagon(a, c))], [big])
    # square rings with an exit arm: a poly strip from the ring's outer edge
    # across the source to a pad off the diffusion (diffusion half side 0.8)
    d, l, wa = ARM
    h = d / 2
    ro = h + l
    diff = [box(-0.8, -0.8, 0.8, 0.8)]
    for name, (x1, x2) in {"arm_right": (ro, 1.2), "arm_right_long": (ro, 1.8), "arm_left": (-1.2, -ro)}.items():
        arm = box(x1, -wa / 2, x2, wa / 2)
        pad = box(x2 - 0.3, -0.2, x2, 0.2) if x2 > 0 else box(x1, -0.2, x1 + 0.3, 0.2)
        one(f"{out}/{name}.gds", [ring(square(ro), square(h)), arm, pad], diff)
    # ---- bad inputs
    sq = ring(square(0.3), square(0.15))
    one(f"{out}/bad_no_overlap.gds", [sq], [box(1.0, -0.5, 2.0, 0.5)])
    one(f"{out}/bad_no_poly.gds", [], [box(-1, -1, 1, 1)])
    # a ring with a gap (C shape): no closed ring, no enclosed drain
    one(f"{out}/bad_open_ring.gds", [box(-0.3, -0.3, 0.3, -0.15), box(-0.3, 0.15, 0.3, 0.3),
                                     box(-0.3, -0.15, -0.15, 0.15), box(0.15, -0.15, 0.3, -0.02)],
        [box(-1, -1, 1, 1)])
    # two rings on one diffusion, and two nested rings
    second = ring(pts((x + 1.5, y) for x, y in [(-0.3, -0.3), (0.3, -0.3), (0.3, 0.3), (-0.3, 0.3)]),
                  pts((x + 1.5, y) for x, y in [(-0.15, -0.15), (0.15, -0.15), (0.15, 0.15), (-0.15, 0.15)]))
    one(f"{out}/bad_two_rings.gds", [ring(square(0.3), square(0.15)), second],
        [box(-1, -1, 2.5, 1)])
    one(f"{out}/bad_nested_rings.gds", [ring(square(0.3), square(0.15)), ring(square(0.75), square(0.6))],
        [box(-1, -1, 1, 1)])
    # a straight gate whose poly ends over the diffusion: one piece beside it
    one(f"{out}/bad_straight_short.gds", [box(0, -0.13, 0.15, 0.6)], [box(-0.3, 0, 0.75, 1.0)])
    # a pinwheel of four bars that meet only at corner points: the diffusion
    # inside and outside touch at those points
    one(f"{out}/bad_kissing_ring.gds", [box(-0.3, -0.3, 0.15, -0.15), box(0.15, -0.15, 0.3, 0.3),
                                        box(-0.15, 0.15, 0.15, 0.3), box(-0.3, -0.15, -0.15, 0.3)],
        [box(-1, -1, 1, 1)])
    # two top cells
    write(f"{out}/bad_two_tops.gds", {"top_a": {POLY: [sq], DIFF: [box(-1, -1, 1, 1)]},
                                      "top_b": {POLY: [sq], DIFF: [box(-1, -1, 1, 1)]}})
    # a ring in a subcell of the top cell (read flattened; --cell picks the subcell)
    write(f"{out}/hier.gds", {"hier_top": {"inst": ["hier_ring"], DIFF: [box(-1, -1, 1, 1)]},
                              "hier_ring": {POLY: [sq]}})
    # not a GDS stream; a GDS stream cut short
    with open(f"{out}/bad_text.gds", "w") as f:
        f.write("this is not a GDSII stream\n")
    with open(f"{out}/square_d030_l015.gds", "rb") as f:
        data = f.read()
    with open(f"{out}/bad_truncated.gds", "wb") as f:
        f.write(data[: len(data) // 2])
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: make_cases.py OUTDIR", file=sys.stderr)
        sys.exit(1)
    sys.exit(main(sys.argv[1]))
