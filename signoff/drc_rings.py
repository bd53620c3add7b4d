"""Where the nfet gates of a DRC layout are, and which are ELT rings.

    $PYTHON_EXE signoff/drc_rings.py LAYOUT.gds TOP OUT.txt

Read by signoff/drc_verdict.tcl, which places each of Magic's poly.11
error boxes on a gate listed here (Gaddra specification §9.1, §5.4): a
poly.11 box passes only when it lies on an ELT ring, and the boxes are
counted per instance.

Definitions (KLayout, on the top cell flattened):
  n-diffusion   diff (65/20) and nsdm (93/44)
  gate region   poly (66/20) and n-diffusion, merged; one polygon each
  ring          a gate region with at least one hole that n-diffusion
                covers whole (the ELT's inner terminal, §2.1): a closed
                poly ring around its inner diffusion.  A gate region
                without such a hole is "open" (a rectangular or bent
                two-edge gate).
  concave corner a vertex of the gate region where its inside angle is
                270 degrees: each corner of a hole, and on the outer
                boundary e.g. where an exit arm joins the ring.
A gate region belongs to a top-level instance when the same polygon is
a gate region of that instance's cell (flattened) placed there; a gate
region that only forms across instances, or in the top cell's own
shapes, belongs to no instance ("-").

Writes OUT.txt (um, tab-separated), to a temporary name renamed at the
end:
  drc_rings  <top>
  inst       <id>  <cell>  <R|M><angle> <x> <y>  (rotation, or mirror about
                                      the x axis then rotation; then displacement)
  gate       <id>  ring|open  <instance id or ->  <cell or ->
  rect       <gate id>  x1 y1 x2 y2    (disjoint rectangles whose union is the gate region)
  corner     <gate id>  x y            (its concave corners)
  end
Exits 0 when written, 2 when it cannot decide (a missing or unreadable
GDS, no cell TOP, no shape under it, a gate region that is not Manhattan).
"""
import os
import sys

try:
    import klayout.db as db
except ImportError as e:  # the check cannot run without KLayout
    print(f"drc_rings.py: cannot run: no klayout module ({e})", file=sys.stderr)
    sys.exit(2)

POLY, DIFF, NSDM = (66, 20), (65, 20), (93, 44)


def cannot(msg):
    print(f"drc_rings.py: cannot run: {msg}", file=sys.stderr)
    sys.exit(2)


def region(layout, cell, ld):
    i = layout.find_layer(*ld)
    if i is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(i))


def gates(layout, cell):
    """[(polygon, is_ring)] of the cell, flattened, in its own coordinates."""
    poly = region(layout, cell, POLY)
    ndiff = region(layout, cell, DIFF) & region(layout, cell, NSDM)
    out = []
    for p in (poly & ndiff).merged().each():
        ring = False
        for h in range(p.holes()):
            hole = db.Region(db.Polygon(list(p.each_point_hole(h))))
            if (hole - ndiff).is_empty():
                ring = True
        out.append((p, ring))
    return out


def key(p):
    """Polygon identity that does not depend on its first vertex."""
    hull = tuple(sorted((q.x, q.y) for q in p.each_point_hull()))
    holes = tuple(sorted(tuple(sorted((q.x, q.y) for q in p.each_point_hole(h)))
                         for h in range(p.holes())))
    return (hull, holes, p.area())


def concave(p):
    """Vertices of p whose inside angle is 270 degrees."""
    out = []
    contours = [list(p.each_point_hull())] + [list(p.each_point_hole(h)) for h in range(p.holes())]
    for n, pts in enumerate(contours):
        m = len(pts)
        area2 = sum(pts[i].x * pts[(i + 1) % m].y - pts[(i + 1) % m].x * pts[i].y for i in range(m))
        for i in range(m):
            a, b, c = pts[i - 1], pts[i], pts[(i + 1) % m]
            cross = (b.x - a.x) * (c.y - b.y) - (b.y - a.y) * (c.x - b.x)
            if cross == 0:
                continue
            # on the hull, a turn against the contour's own sense is
            # concave; a hole's own convex turns are concave for the
            # region around it
            turn_with = (cross > 0) == (area2 > 0)
            if (n == 0 and not turn_with) or (n > 0 and turn_with):
                out.append(b)
    return out


def main(gds, top, out):
    if not os.path.isfile(gds) or os.path.getsize(gds) == 0:
        cannot(f"no layout {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as e:
        cannot(f"cannot read {gds}: {e}")
    cell = layout.cell(top)
    if cell is None:
        cannot(f"{gds} has no cell {top}")
    if cell.bbox().empty():
        cannot(f"cell {top} of {gds} is empty")
    um = layout.dbu

    def f(v):
        return f"{v * um:.3f}"

    # the instances placed in the top cell, each array member on its own
    insts = []
    local = {}
    owner = {}
    for inst in cell.each_inst():
        ca = inst.cell_inst
        c = layout.cell(ca.cell_index)
        if c.cell_index() not in local:
            local[c.cell_index()] = gates(layout, c)
        for t in ca.each_cplx_trans():
            iid = len(insts) + 1
            insts.append((iid, c.name, t))
            for p, _ in local[c.cell_index()]:
                placed = next(iter(db.Region(p.transformed(t)).merged().each()))
                owner[key(placed)] = iid
    lines = [f"drc_rings\t{top}"]
    for iid, name, t in insts:
        d = t.disp
        lines.append(f"inst\t{iid}\t{name}\t{'M' if t.is_mirror() else 'R'}{t.angle:g} {f(d.x)} {f(d.y)}")
    names = {iid: name for iid, name, _ in insts}
    for g, (p, ring) in enumerate(gates(layout, cell), 1):
        iid = owner.get(key(p))
        lines.append("gate\t%d\t%s\t%s\t%s" % (g, "ring" if ring else "open",
                                               iid if iid else "-", names[iid] if iid else "-"))
        for tp in p.decompose_trapezoids():
            b = tp.bbox()
            if db.Polygon(b).area() != tp.area():
                cannot(f"gate region {g} of {top} at {p.bbox().to_dtype(um)} is not Manhattan")
            lines.append(f"rect\t{g}\t{f(b.left)} {f(b.bottom)} {f(b.right)} {f(b.top)}")
        for q in concave(p):
            lines.append(f"corner\t{g}\t{f(q.x)} {f(q.y)}")
    lines.append("end")
    with open(out + ".tmp", "w") as fh:
        fh.write("\n".join(lines) + "\n")
    os.replace(out + ".tmp", out)
    print(f"drc_rings.py: {top}: {len(insts)} instances, "
          f"{sum(1 for l in lines if l.startswith('gate'))} nfet gate regions into {out}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        cannot("usage: drc_rings.py LAYOUT.gds TOP OUT.txt")
    main(*sys.argv[1:])
