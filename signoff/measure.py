"""Measure the Gaddra specification §3 figures on a drawn cell.

    $PYTHON_EXE signoff/measure.py build/gad_inv_x1/gad_inv_x1.gds build/gad_inv_x1/gad_inv_x1.mag

Reads the GDS (sky130 layer numbers) and the abutment box of the .mag
file, and prints one line "name value" (microns) per figure it can
measure.  tests/test_figures.tcl compares them with tech/figures.tcl.
A figure that cannot be found on the layout is printed as "name missing".
"""
import re
import sys

import klayout.db as db

L = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
     "licon": (66, 44), "li1": (67, 20), "li1_label": (67, 5), "met1": (68, 20), "met1_label": (68, 5),
     "met2": (69, 20)}


def um(v, dbu):
    return round(v * dbu, 4)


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
    if m:
        x1, y1, x2, y2 = (int(v) * 0.005 for v in m.groups())
        out["cell_width"] = round(x2 - x1, 4)
        out["cell_height_bbox"] = round(y2 - y1, 4)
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
    # ELT: the nfet gate (poly over ndiff) is a ring; its hole is the inner diffusion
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
    if holes:
        p, hole = holes[0]
        din = um(hole.width(), dbu)
        out["elt_din"] = din
        out["elt_din_h"] = um(hole.height(), dbu)
        outer = p.bbox()
        out["elt_l"] = round((um(outer.width(), dbu) - din) / 2, 4)
        out["elt_outer"] = um(outer.width(), dbu)
        ring_top = hole.top + (hole.left - outer.left)
        arm = db.Region(p) & db.Region(db.Box(outer.left, ring_top + 1, outer.right, outer.top))
        if not arm.is_empty():
            out["elt_arm"] = um(arm.bbox().width(), dbu)
        d = [q.bbox() for q in ndiff.each() if q.bbox().contains(hole.center())]
        if d:
            out["elt_src"] = round((um(d[0].width(), dbu) - um(outer.width(), dbu)) / 2, 4)
            if not ptap.is_empty() and "gr_width" in out:
                out["gr_diff_space"] = round(um(d[0].bottom - ptap.bbox().bottom, dbu) - out["gr_width"], 4)
    # pins: each label's layer is named by the label layer it lies on
    for lname in ("li1_label", "met1_label"):
        li = lay.find_layer(*L[lname])
        if li is None:
            continue
        for s in top.begin_shapes_rec(li):
            if s.shape().is_text():
                t = s.shape().text
                out[f"pin_{t.string}_layer"] = lname[:-len("_label")]
                out[f"pin_{t.string}_x"] = um(t.x, dbu) if hasattr(t, "x") else um(s.trans().disp.x, dbu)
    for k, v in out.items():
        print(f"{k} {round(v, 4) if isinstance(v, float) else v}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: measure.py CELL.gds CELL.mag")
    main(sys.argv[1], sys.argv[2])
