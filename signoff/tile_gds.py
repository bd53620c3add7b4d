"""Tile a DRC array from the cells' own GDS files, for the KLayout deck.

    $PYTHON_EXE signoff/tile_gds.py ARRAY.inst BUILD_DIR TOP OUT.gds

Magic's `gds write` of an array regenerates the implant layers (psdm,
nsdm, hvtp) over the whole hierarchy and bridges gaps between subcells,
which a placed-and-routed block never gets: there the cells' own GDS is
placed as it is.  So the KLayout deck checks the array rebuilt here from
build/<cell>/<cell>.gds at the placements signoff/arrays.tcl wrote
("place<TAB>cell<TAB>x<TAB>y<TAB>N|FN|FS|S<TAB>w<TAB>h", microns; as in
DEF, (x, y) is the lower left corner of the placed abutment box w x h:
FN flips the cell left to right, FS about the x axis, S turns it 180
degrees).  Any other line fails.
"""
import sys

import klayout.db as db

# orientation -> (KLayout transformation about the cell's origin, the
# displacement in units of the cell's width and height that brings the
# abutment box's lower left corner back to (x, y))
ORIENT = {
    "N": (db.Trans.R0, 0, 0),
    "FN": (db.Trans.M90, 1, 0),
    "FS": (db.Trans.M0, 0, 1),
    "S": (db.Trans.R180, 1, 1),
}


def main(inst, build, top, out):
    layout = db.Layout()
    layout.dbu = 0.001
    topcell = layout.create_cell(top)
    cells = {}
    placed = 0
    for n, line in enumerate(open(inst), 1):
        line = line.rstrip("\n")
        if not line or line.startswith("#") or line.startswith("inst\t"):
            continue
        f = line.split("\t")
        if len(f) != 7 or f[0] != "place" or f[4] not in ORIENT:
            sys.exit(f"tile_gds.py: {inst}:{n}: unparsed line: {line!r}")
        _, name, x, y, orient, w, h = f
        try:
            x, y, w, h = (round(float(v) / layout.dbu) for v in (x, y, w, h))
        except ValueError:
            sys.exit(f"tile_gds.py: {inst}:{n}: unparsed line: {line!r}")
        if w <= 0 or h <= 0:
            sys.exit(f"tile_gds.py: {inst}:{n}: abutment box {w} x {h} dbu")
        if name not in cells:
            src = db.Layout()
            src.read(f"{build}/{name}/{name}.gds")
            if src.cell(name) is None:
                sys.exit(f"tile_gds.py: {build}/{name}/{name}.gds has no structure {name}")
            c = layout.create_cell(name)
            c.copy_tree(src.cell(name))
            cells[name] = c
        rot, fx, fy = ORIENT[orient]
        t = db.Trans(rot, x + fx * w, y + fy * h)
        topcell.insert(db.CellInstArray(cells[name].cell_index(), t))
        placed += 1
    if placed == 0:
        sys.exit(f"tile_gds.py: {inst} places no cell")
    layout.write(out)
    print(f"tile_gds.py: {placed} instances of {len(cells)} cells into {out}")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: tile_gds.py ARRAY.inst BUILD_DIR TOP OUT.gds")
    main(*sys.argv[1:])
