"""Test helper for tests/test_drc.tcl: do two GDS files hold the same
drawn shapes under their top cells?

    layers_xor.py A.gds B.gds TOP

Compares the drawn layers that Magic writes as they are and that the
cells' own GDS files hold alike (nwell 64/20, diff 65/20, tap 65/44, poly
66/20, licon 66/44, li1 67/20, mcon 67/44, met1 68/20, via 68/44, met2
69/20), flattened, by XOR.  The implant layers are left out: Magic
regenerates them over the whole array (see signoff/tile_gds.py).
Prints "layers compared N, differing M" and the differing layers; exits
0 when it ran, 2 when a file or the top cell is missing.
"""
import sys

import klayout.db as db

LAYERS = [(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)]


def flat(path, top):
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:
        print(f"layers_xor.py: cannot read {path}: {e}")
        sys.exit(2)
    c = ly.cell(top)
    if c is None:
        print(f"layers_xor.py: {path} has no cell {top}")
        sys.exit(2)
    out = {}
    for ld in LAYERS:
        i = ly.find_layer(*ld)
        out[ld] = db.Region(c.begin_shapes_rec(i)) if i is not None else db.Region()
        out[ld].merge()   # a flat copy, independent of the layout read here
    return out


def main(a, b, top):
    ra, rb = flat(a, top), flat(b, top)
    bad = []
    for ld in LAYERS:
        x = ra[ld] ^ rb[ld]
        if not x.is_empty():
            bad.append(f"{ld[0]}/{ld[1]} XOR area {x.area() / 1e6:.4f} um2 at {x.bbox()}")
        if ra[ld].is_empty() and rb[ld].is_empty():
            bad.append(f"{ld[0]}/{ld[1]} empty in both")
    print(f"layers compared {len(LAYERS)}, differing {len(bad)}")
    for line in bad:
        print("  " + line)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: layers_xor.py A.gds B.gds TOP")
        sys.exit(2)
    main(*sys.argv[1:])
