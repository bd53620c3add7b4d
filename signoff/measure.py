"""Measure the Gaddra specification §3 figures on a drawn cell.

    $PYTHON_EXE signoff/measure.py build/gad_inv_x1/gad_inv_x1.gds build/gad_inv_x1/gad_inv_x1.mag
    $PYTHON_EXE signoff/measure.py --areaid LAYOUT.gds

Reads the GDS (sky130 layer numbers, as in the kit's KLayout layer
properties sky130A.lyp) and the abutment box of the .mag file, and prints
one line "name value" (microns) per figure it can measure.
signoff/figures_check.tcl compares them with tech/figures.tcl (run by
`make CELL=<cell> figures`; its tests are in tests/test_cells.tcl).  A
figure that cannot be found on the layout is printed as "name missing".

It also counts the shapes on areaid.standardc (81/4) in every cell of the
file (§2.3: none may be drawn); --areaid prints only that count, for a
layout that is not one cell (the abutment array).
"""
import re
import sys

import klayout.db as db

L = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
     "licon": (66, 44), "li1": (67, 20), "met1": (68, 20), "met2": (69, 20)}

# conducting layers: drawing, label and pin purposes (sky130A.lyp)
CONDUCTORS = {
    "nwell": ((64, 20), (64, 5), (64, 16)),
    "diff": ((65, 20), (65, 6), (65, 16)),
    "tap": ((65, 44), (65, 5), (65, 48)),
    "poly": ((66, 20), (66, 5), (66, 16)),
    "li1": ((67, 20), (67, 5), (67, 16)),
    "met1": ((68, 20), (68, 5), (68, 16)),
    "met2": ((69, 20), (69, 5), (69, 16)),
    "met3": ((70, 20), (70, 5), (70, 16)),
    "met4": ((71, 20), (71, 5), (71, 16)),
    "met5": ((72, 20), (72, 5), (72, 16)),
}
AREAID_STANDARDC = (81, 4)   # areaid.standardc (sky130A.lyp; Magic's STDCELL)


def um(v, dbu):
    return round(v * dbu, 4)


def areaid_count(lay):
    """Shapes on areaid.standardc in every cell of the layout."""
    li = lay.find_layer(*AREAID_STANDARDC)
    if li is None:
        return 0
    return sum(c.shapes(li).size() for c in lay.each_cell())


def region(lay, top, ld):
    li = lay.find_layer(*ld)
    return db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()


def run_at(reg, x, y, dbu, span=1.0):
    """The vertical run of REG through (x, y), as (bottom, top) in dbu, or None;
    looked for within SPAN um of y."""
    s = int(round(span / dbu))
    probe = reg & db.Region(db.Box(x - 1, y - s, x + 1, y + s))
    for p in probe.each():
        b = p.bbox()
        if b.bottom <= y <= b.top:
            return b.bottom, b.top
    return None


def least_run(reg, x1, x2, y, dbu):
    """The least vertical extent of REG through the line y from x1 to x2
    (every x between two of the shapes' vertical edges is probed once);
    None when REG does not cover the whole line."""
    band = reg & db.Region(db.Box(x1, y - int(round(1.0 / dbu)), x2, y + int(round(1.0 / dbu))))
    line = db.Region(db.Box(x1, y - 1, x2, y + 1))
    if not (line - band).is_empty():
        return None
    xs = {x1, x2}
    for p in band.each():
        for pt in p.each_point_hull():
            if x1 <= pt.x <= x2:
                xs.add(pt.x)
    xs = sorted(xs)
    least = None
    for a, b in zip(xs, xs[1:]):
        r = run_at(band, (a + b) // 2, y, dbu)
        if r is None:
            return None
        h = r[1] - r[0]
        least = h if least is None else min(least, h)
    return least


def pins(lay, top):
    """For each label on a conductor's label layer: the layer it sits on,
    read from the label, the pin shape under it and the drawn shape under
    it; a pin whose three do not name one layer is reported with all
    three.  Also the label's x and the y extent of its pin shape."""
    dbu = lay.dbu
    found = {}
    for name, (draw, label, pin) in CONDUCTORS.items():
        li = lay.find_layer(*label)
        if li is None:
            continue
        for it in top.begin_shapes_rec(li):
            if not it.shape().is_text():
                continue
            t = it.shape().text.transformed(it.trans())
            found.setdefault(t.string, []).append((name, t.x, t.y))
    out = {}
    for text, recs in sorted(found.items()):
        layers = sorted({r[0] for r in recs})
        name, x, y = recs[0]
        if len(layers) > 1:
            out[f"pin_{text}_layer"] = "labels:" + ",".join(layers)
        else:
            draw, label, pin = CONDUCTORS[name]
            on_pin = [n for n, (d, l, p) in CONDUCTORS.items() if run_at(region(lay, top, p), x, y, dbu, 0.01)]
            on_draw = [n for n, (d, l, p) in CONDUCTORS.items() if run_at(region(lay, top, d), x, y, dbu, 0.01)]
            if on_pin == [name] and name in on_draw:
                out[f"pin_{text}_layer"] = name
            else:
                out[f"pin_{text}_layer"] = (f"label={name}/pin={'+'.join(on_pin) or 'none'}"
                                            f"/drawn={'+'.join(on_draw) or 'none'}")
            r = run_at(region(lay, top, pin), x, y, dbu, 10.0)
            if r is not None:
                out[f"pin_{text}_y1"] = um(r[0], dbu)
                out[f"pin_{text}_y2"] = um(r[1], dbu)
        out[f"pin_{text}_x"] = um(x, dbu)
    return out


def top_gaps(xs):
    """(least, greatest) gap between neighbours of the sorted centres xs,
    or (None, None) with fewer than two."""
    gaps = [round(b - a, 4) for a, b in zip(xs, xs[1:])]
    if not gaps:
        return None, None
    return min(gaps), max(gaps)


def main(gds, mag):
    lay = db.Layout()
    lay.read(gds)
    top = lay.top_cell()
    dbu = lay.dbu
    reg = {}
    for name, (l, d) in L.items():
        li = lay.find_layer(l, d)
        reg[name] = db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()
    out = {}
    # abutment box from Magic's FIXED_BBOX property (internal units of 0.005 um)
    text = open(mag).read()
    m = re.search(r"string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", text)
    bbox_y1 = None
    if m:
        x1, y1, x2, y2 = (int(v) * 0.005 for v in m.groups())
        bbox_y1 = y1
        out["cell_width"] = round(x2 - x1, 4)
        out["cell_height_bbox"] = round(y2 - y1, 4)
        # cells stack in a slice at the pitch of their abutment boxes
        out["slice_pitch"] = round(y2 - y1, 4)
    width = out.get("cell_width")
    # rails: met1 polygons that span the whole cell width
    rails = []
    for p in reg["met1"].each():
        b = p.bbox()
        if width and um(b.width(), dbu) >= width - 1e-6:
            rails.append(b)
    rails.sort(key=lambda b: b.bottom)
    if len(rails) >= 2:
        lo, hi = rails[0], rails[-1]
        out["cell_height"] = um((hi.top + hi.bottom) / 2 - (lo.top + lo.bottom) / 2, dbu)
        out["rail_width"] = um(lo.height(), dbu)
        out["rail_width_top"] = um(hi.height(), dbu)
        # rail centres from the abutment box's bottom edge (the origin of
        # the horizontal tracks), and the li1 under each rail: its least
        # height along the whole cell width
        if bbox_y1 is not None:
            out["rail_y_bottom"] = round(um((lo.top + lo.bottom) / 2, dbu) - bbox_y1, 4)
            out["rail_y_top"] = round(um((hi.top + hi.bottom) / 2, dbu) - bbox_y1, 4)
        for key, r in (("li_rail_width", lo), ("li_rail_width_top", hi)):
            h = least_run(reg["li1"], r.left, r.right, (r.top + r.bottom) // 2, dbu)
            out[key] = um(h, dbu) if h is not None else "missing"
    m2 = [p.bbox() for p in reg["met2"].each()]
    if m2:
        b = max(m2, key=lambda b: b.width())
        out["vdd_m2_y"] = um(b.bottom, dbu)
        out["vdd_m2_width"] = um(b.height(), dbu)
    nw = reg["nwell"]
    if not nw.is_empty():
        out["nwell_y"] = um(nw.bbox().bottom, dbu)
    ndiff = reg["diff"] - nw
    pdiff = reg["diff"] & nw
    ntap = reg["tap"] & nw
    ptap = reg["tap"] - nw
    if not pdiff.is_empty():
        out["pdiff_y"] = um(pdiff.bbox().bottom, dbu)
        pgate = reg["poly"] & pdiff
        ws = sorted({um(p.bbox().width(), dbu) for p in pgate.each()})
        if ws:
            out["pfet_l"] = ws[0]
    if not ntap.is_empty():
        b = ntap.bbox()
        out["ntap_y"] = um(b.bottom, dbu)
        out["ntap_h"] = um(b.height(), dbu)
    if not ptap.is_empty():
        out["gr_top"] = um(ptap.bbox().top, dbu)
        # guard-ring width: the bottom strip's height at the middle of the cell
        if width:
            xm = int(round(width / 2 / dbu))
            probe = db.Region(db.Box(xm - 1, ptap.bbox().bottom, xm + 1, int(round(0.6 / dbu))))
            strip = ptap & probe
            if not strip.is_empty():
                out["gr_width"] = um(strip.bbox().height(), dbu)
        # contact pitch: licon centres in the column on the cell's left edge
        col = reg["licon"] & ptap & db.Region(db.Box(-1, 0, 1, ptap.bbox().top))
        ys = sorted(p.bbox().center().y for p in (reg["licon"] & ptap).each()
                    if abs(p.bbox().center().x) <= 1)
        if len(ys) >= 2:
            steps = {um(b - a, dbu) for a, b in zip(ys, ys[1:])}
            out["gr_pitch"] = min(steps) if len(steps) == 1 else "uneven:" + ",".join(map(str, sorted(steps)))
        # top strip (RH.3): licon centres in the ring's top gr_width of tap,
        # inside the cell; the first one's inset from the left edge, and the
        # least and greatest gap between neighbours
        if width and "gr_width" in out:
            ytop = ptap.bbox().top
            band = db.Box(0, ytop - int(round(out["gr_width"] / dbu)), int(round(width / dbu)), ytop)
            xs = sorted(um(p.bbox().center().x, dbu) for p in (reg["licon"] & ptap).each()
                        if band.contains(p.bbox().p1) and band.contains(p.bbox().p2))
            if xs:
                out["gr_top_inset"] = xs[0]
                out["gr_top_inset_right"] = round(width - xs[-1], 4)
            least, greatest = top_gaps(xs)
            if least is not None:
                out["gr_top_gap_min"] = least
                out["gr_top_gap_max"] = greatest
    # ELT: every nfet gate (poly over ndiff) that is a ring; its hole is the
    # inner diffusion.  A cell may hold several rings, on one island or on
    # several: each figure is read off every ring, and a figure that the
    # rings do not share is printed "uneven:" with its values (the check
    # then fails on it); the opening is the least over the rings.
    ngate = reg["poly"] & ndiff
    # the hole: parts of the gate's bounding box not covered by the gate
    # and not touching the box's edge
    holes = []
    for p in ngate.each():
        box = p.bbox()
        inside = box.enlarged(-1, -1)
        for q in (db.Region(box) - db.Region(p)).each():
            if inside.contains(q.bbox().p1) and inside.contains(q.bbox().p2):
                holes.append((p, q.bbox()))
    holes.sort(key=lambda ph: (ph[1].left, ph[1].bottom))

    def one(values):
        vs = sorted(set(values))
        return vs[0] if len(vs) == 1 else "uneven:" + ",".join(map(str, vs))

    if holes:
        dins, dinhs, ls, outers, arms, srcs, spaces = [], [], [], [], [], [], []
        # the ring proper (the arm, carried up across the outer diffusion,
        # left out) of each hole, and its island
        rings = []
        for p, hole in holes:
            outer = p.bbox()
            ring_top = hole.top + (hole.left - outer.left)
            rings.append((p, hole, db.Box(outer.left, outer.bottom, outer.right, ring_top)))
        for p, hole, ring in rings:
            din = um(hole.width(), dbu)
            dins.append(din)
            dinhs.append(um(hole.height(), dbu))
            ls.append(round((um(ring.width(), dbu) - din) / 2, 4))
            outers.append(um(ring.width(), dbu))
            arm = db.Region(p) & db.Region(db.Box(ring.left, ring.top + 1, ring.right, p.bbox().top))
            if not arm.is_empty():
                arms.append(um(arm.bbox().width(), dbu))
            d = [q.bbox() for q in ndiff.each() if q.bbox().contains(hole.center())]
            if not d:
                continue
            isl = d[0]
            # the outer diffusion's width from the ring to the island's edge:
            # below, above, and on each side that faces no other ring of the
            # island
            others = [r for _, h, r in rings if r != ring and isl.contains(h.center())]
            srcs.append(um(ring.bottom - isl.bottom, dbu))
            srcs.append(um(isl.top - ring.top, dbu))
            if not any(r.right <= ring.left for r in others):
                srcs.append(um(ring.left - isl.left, dbu))
            if not any(r.left >= ring.right for r in others):
                srcs.append(um(isl.right - ring.right, dbu))
            if not ptap.is_empty() and "gr_width" in out:
                spaces.append(round(um(isl.bottom - ptap.bbox().bottom, dbu) - out["gr_width"], 4))
        out["elt_din"] = min(dins)
        out["elt_din_h"] = min(dinhs)
        out["elt_l"] = one(ls)
        out["elt_outer"] = one(outers)
        if arms:
            out["elt_arm"] = one(arms)
        if srcs:
            out["elt_src"] = one(srcs)
        if spaces:
            out["gr_diff_space"] = min(spaces)
    # pins: the layer of each label, pin shape and drawn shape
    out.update(pins(lay, top))
    # §2.3: no areaid.standardc
    out["areaid_standardc"] = areaid_count(lay)
    for k, v in out.items():
        print(f"{k} {round(v, 4) if isinstance(v, float) else v}")


def areaid_only(gds):
    lay = db.Layout()
    lay.read(gds)
    if lay.top_cell() is None:
        sys.exit(f"measure.py: no cell in {gds}")
    print(f"areaid_standardc {areaid_count(lay)}")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--areaid":
        areaid_only(sys.argv[2])
    elif len(sys.argv) == 3:
        main(sys.argv[1], sys.argv[2])
    else:
        sys.exit("usage: measure.py CELL.gds CELL.mag | measure.py --areaid LAYOUT.gds")
