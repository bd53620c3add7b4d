"""KLayout XOR of one Gaddra cell against the kit's cells (Gaddra specification §9.5).

    $PYTHON_EXE signoff/xor.py CELL CELL.gds KIT.gds REPORT

Compares the cell's diffusion and tap (65/20, 65/44), poly (66/20) and met1
(68/20), each flattened and merged, with the same layers of every cell of
KIT.gds (the kit's sky130_fd_sc_hd GDS).  A kit cell is "equal" when the
XOR of every one of the four layers is empty:

  * at the same origin (both cells as drawn), and
  * after aligning the bounding boxes of the four layers, in each of the
    eight orientations (rotations by 90 degrees, with and without a
    mirror).  Equal bounding-box sizes are needed for any translation to
    make two shape sets equal, and the translation is then the one that
    aligns the lower-left corners, so this covers every shift; our shapes
    stick out past the cell outline (the guard-ring strips), so the
    origins of two equal shape sets need not coincide.

Prints one line "xor<TAB>CELL<TAB>pass|fail<TAB>reason" and exits 0 when
no kit cell is equal, 1 when one is, 2 when the check cannot run (no
klayout module, a missing or unreadable file, not exactly one top cell,
none of the four layers drawn, no kit cell read).  REPORT lists per kit
cell the XOR area at the same origin and whether it is equal.
"""
import os
import sys
import time

LAYERS = [(65, 20), (65, 44), (66, 20), (68, 20)]


def line(cell, result, reason, code):
    print(f"xor\t{cell}\t{result}\t{reason}")
    sys.exit(code)


def cannot(cell, reason):
    line(cell, "fail", "cannot run: " + reason, 2)


def regions(db, layout, cell):
    """Flattened, merged region of each compared layer of one cell."""
    out = []
    for ln, dt in LAYERS:
        idx = layout.find_layer(ln, dt)
        r = db.Region()
        if idx is not None:
            r = db.Region(cell.begin_shapes_rec(idx))
        r.merge()
        out.append(r)
    return out


def union_bbox(db, regs):
    b = db.Box()
    for r in regs:
        b += r.bbox()
    return b


def equal(a, b):
    return all((x ^ y).is_empty() for x, y in zip(a, b))


def main(argv):
    if len(argv) != 5:
        cannot("-", "usage: xor.py CELL CELL.gds KIT.gds REPORT")
    cell, gds, kit, report = argv[1:]
    try:
        import klayout.db as db
    except ImportError as e:
        cannot(cell, f"no klayout module in {sys.executable} ({e})")
    for f in (gds, kit):
        if not os.path.isfile(f):
            cannot(cell, f"no file {f}")
    t0 = time.time()
    try:
        ours = db.Layout()
        ours.read(gds)
        kl = db.Layout()
        kl.read(kit)
    except Exception as e:
        cannot(cell, f"cannot read GDS: {e}")
    tops = list(ours.top_cells())
    if len(tops) != 1:
        cannot(cell, f"{gds} has {len(tops)} top cells, not one")
    top = tops[0]
    if top.name != cell and not top.name.endswith("/" + cell):
        cannot(cell, f"{gds} holds top cell '{top.name}', not {cell}")
    # compare in the kit's database unit
    if abs(ours.dbu - kl.dbu) > 1e-12:
        cannot(cell, f"database units differ: {ours.dbu} and {kl.dbu}")
    mine = regions(db, ours, top)
    if all(r.is_empty() for r in mine):
        cannot(cell, "the cell has no shape on 65/20, 65/44, 66/20 or 68/20")

    # our shapes in each of the eight orientations, with their bbox
    orients = [db.Trans(r, m, 0, 0) for m in (False, True) for r in range(4)]
    variants = []
    for t in orients:
        regs = [r.transformed(t) for r in mine]
        variants.append((t, regs, union_bbox(db, regs)))

    kit_cells = list(kl.each_cell())
    if not kit_cells:
        cannot(cell, f"no cell read from {kit}")
    rows = []
    equal_to = []
    for kc in kit_cells:
        theirs = regions(db, kl, kc)
        kb = union_bbox(db, theirs)
        at_origin = equal(mine, theirs)
        area = sum((x ^ y).area() for x, y in zip(mine, theirs)) * kl.dbu * kl.dbu
        aligned = []
        if not kb.empty():
            for t, regs, b in variants:
                if b.empty() or b.width() != kb.width() or b.height() != kb.height():
                    continue
                shift = db.Trans(kb.p1 - b.p1)
                if equal([r.transformed(shift) for r in regs], theirs):
                    aligned.append(f"orientation {t.to_s().split()[0]}, then shift "
                                   f"({shift.disp.x * kl.dbu:.3f}, {shift.disp.y * kl.dbu:.3f}) um")
        if at_origin:
            equal_to.append(f"{kc.name} (same origin)")
        for a in aligned:
            equal_to.append(f"{kc.name} (bounding boxes aligned: {a})")
        rows.append((area, kc.name, at_origin, aligned))
    seconds = time.time() - t0
    rows.sort()
    with open(report, "w") as f:
        f.write(f"# XOR of {cell} ({gds}, top cell {top.name}) against {len(kit_cells)} cells of {kit}\n")
        f.write("# layers 65/20 65/44 66/20 68/20; columns: kit cell, XOR area at the same origin (um2), "
                "equal at the same origin, equal after aligning bounding boxes (any of 8 orientations)\n")
        f.write("# Total-dose behaviour was not simulated; no radiation or silicon results are claimed.\n")
        for area, name, o, a in rows:
            f.write(f"{name}\t{area:.4f}\t{'equal' if o else '-'}\t{'equal' if a else '-'}\n")
        f.write(f"seconds\t{seconds:.2f}\n")
    nearest = f"nearest at the same origin {rows[0][1]} with XOR area {rows[0][0]:.4f} um2"
    if equal_to:
        line(cell, "fail", f"equal to kit cell: {'; '.join(equal_to)}", 1)
    line(cell, "pass", f"no kit cell equal on 65/20 65/44 66/20 68/20 ({len(kit_cells)} kit cells, "
                       f"same origin and bounding boxes aligned in 8 orientations); {nearest}; "
                       f"{seconds:.1f} s", 0)


if __name__ == "__main__":
    main(sys.argv)
