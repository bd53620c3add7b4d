"""Hand-made layouts for tests/test_rhbd.tcl (the RH.1-RH.4 check, signoff/rhbd.py).

    $PYTHON_EXE tests/cases/rhbd/gen_case.py CASE OUT.gds GR_WIDTH GR_PITCH GR_TOP_PITCH SITE_WIDTH

Writes one small cell CASE to OUT.gds (sky130 GDS layers): a p+ tap ring
(tap 65/44 with psdm 94/20) whose strips are centred on x = 0, x = 2.3,
y = 0 and a top strip, licons along each strip under li1 columns that
reach an li1 rail at y = 0, the rail's mcons and a met1 rail labelled
VGND, and one square ELT (diff with nsdm, a poly ring and an exit arm)
in the ring's hole.  GR_WIDTH, GR_PITCH, GR_TOP_PITCH and SITE_WIDTH are
the §3.4 figures (the test reads them from tech/figures.tcl): the side and
top strips carry contacts GR_PITCH apart, the bottom (rail) strip
SITE_WIDTH apart.  The dimensions here are test inputs, not library
figures.

Cases (each changes one thing from "good"):
  good          passes
  nested        two concentric ring gates on one diffusion (a series stack): passes
  no_inner      the diffusion has a hole whose edge lies under the ring gate, so the
                ring's hole holds no diffusion: RH.2 only
  gap_low       the 2nd contact from the bottom of the left strip left out: RH.3 low
  gap_high      the 2nd contact from the top of the left strip left out: RH.3 high
  end_at        the left strip's first contact exactly GR_PITCH above the hole's corner: passes
  end_over      the same, one 0.005 um grid step further: RH.3
  end_top_at    the left strip's last contact exactly GR_PITCH below the hole's top corner: passes
  end_top_over  the same, one 0.005 um grid step further: RH.3
  rail_at       the bottom strip's contacts SITE_WIDTH apart with a corner gap of SITE_WIDTH: passes
  rail_over     the bottom strip's contacts SITE_WIDTH + 0.005 apart: RH.3
  top_at        the top strip's contacts GR_TOP_PITCH apart: passes
  top_over      the top strip's contacts GR_TOP_PITCH + 0.005 apart: RH.3
  top_site      the top strip's contacts SITE_WIDTH apart (the top strip is not on the rail): RH.3
  no_label      the VGND text left out: RH.3 on every side
  met1_only     only the met1 rail and its VGND text (no diffusion, no tap): cannot run
"""
import sys

import klayout.db as db

W = 2.30      # cell width
TOP = 2.485   # top edge of the ring's top strip
CUT = 0.17    # licon / mcon side


def main(case, out, gw, gp, gtp, sw):
    lay = db.Layout()
    lay.dbu = 0.001
    top = lay.create_cell(case)
    L = {k: lay.layer(*v) for k, v in {
        "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "psdm": (94, 20), "nsdm": (93, 44),
        "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
        "met1_label": (68, 5)}.items()}

    def box(layer, x1, y1, x2, y2):
        top.shapes(L[layer]).insert(db.DBox(x1, y1, x2, y2))

    def cut(layer, cx, cy):
        box(layer, cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)

    hw = gw / 2
    # VGND rail: met1, li1 under it, mcons on the site grid
    box("met1", 0, -0.24, W, 0.24)
    if case != "no_label":
        top.shapes(L["met1_label"]).insert(db.DText("VGND", W / 2, 0.0))
    if case == "met1_only":
        lay.write(out)
        return
    box("li1", 0, -0.085, W, 0.085)
    for k in range(int(round(W / sw))):
        cut("mcon", (k + 0.5) * sw, 0.0)
    # p+ tap ring
    for x1, y1, x2, y2 in ((-hw, -hw, W + hw, hw), (-hw, -hw, hw, TOP), (W - hw, -hw, W + hw, TOP),
                           (-hw, TOP - gw, W + hw, TOP)):
        box("tap", x1, y1, x2, y2)
        box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    hole_y1, hole_y2 = hw, TOP - gw
    ytop = TOP - hw
    # side strips: contacts every gp from `first` up to the hole's top
    # edge, and one more above it when the last is farther than gp below
    def column(first):
        ys, y = [], first
        while y <= hole_y2 + 1e-9:
            ys.append(round(y, 3))
            y += gp
        if hole_y2 - ys[-1] > gp + 1e-9:
            ys.append(round(ys[-1] + gp, 3))
        return ys
    left = column(gp)
    right = column(gp)
    if case == "gap_low":
        del left[1]
    if case == "gap_high":
        del left[-2]
    if case in ("end_at", "end_over"):
        step = 0.005 if case == "end_over" else 0.0
        left = column(round(hole_y1 + gp + step, 3))
    if case in ("end_top_at", "end_top_over"):
        # from the top down: the last contact gp (+ one step) below the corner
        step = 0.005 if case == "end_top_over" else 0.0
        y = hole_y2 - gp - step
        left = []
        while y >= hole_y1 - 1e-9:
            left.append(round(y, 3))
            y -= gp
        if left[-1] - hole_y1 > gp + 1e-9:
            left.append(round(left[-1] - gp, 3))
        left.sort()
    for x, ys in ((0.0, left), (W, right)):
        for y in ys:
            cut("licon", x, y)
        box("li1", x - 0.085, -0.085, x + 0.085, ytop + 0.085)
    # top strip: contacts every gp (or the site pitch), li1 across
    tp = {"top_site": sw, "top_at": gtp, "top_over": gtp + 0.005}.get(case, gp)
    x = hw + 0.1
    while x <= W - hw:
        cut("licon", round(x, 3), ytop)
        x += tp
    box("li1", 0.0, ytop - 0.085, W, ytop + 0.085)
    # bottom strip (under the rail): contacts on the site grid
    bp = sw + (0.005 if case == "rail_over" else 0.0)
    x = sw / 2
    if case == "rail_at":
        x = hw + sw
    while x <= W - hw + 1e-9:
        cut("licon", round(x, 3), 0.0)
        x += bp
    # the ELT
    cx, cy = 1.15, 1.0
    if case == "nested":
        box("diff", 0.40, 0.30, 1.90, 1.70)
        box("nsdm", 0.275, 0.175, 2.025, 1.825)
        rings = [(0.50, 0.15), (0.20, 0.15)]     # (half outer edge, width)
    else:
        d = db.Region(db.Box(560, 420, 1740, 1600))
        if case == "no_inner":
            d -= db.Region(db.Box(950, 800, 1350, 1200))
        top.shapes(L["diff"]).insert(d)
        box("nsdm", 0.435, 0.295, 1.865, 1.725)
        rings = [(0.30, 0.15)]
    for ro, wd in rings:
        ri = ro - wd
        box("poly", cx - ro, cy - ro, cx + ro, cy - ri)
        box("poly", cx - ro, cy + ri, cx + ro, cy + ro)
        box("poly", cx - ro, cy - ro, cx - ri, cy + ro)
        box("poly", cx + ri, cy - ro, cx + ro, cy + ro)
    ro, wd = rings[0]
    # exit arm of the outer ring up across the source to a pad
    box("poly", cx - ro, cy + ro, cx - ro + wd, 1.95)
    lay.write(out)


if __name__ == "__main__":
    if len(sys.argv) != 7:
        sys.exit("usage: gen_case.py CASE OUT.gds GR_WIDTH GR_PITCH GR_TOP_PITCH SITE_WIDTH")
    case, out = sys.argv[1], sys.argv[2]
    known = ("good nested no_inner gap_low gap_high end_at end_over rail_at rail_over "
             "top_at top_over top_site no_label met1_only end_top_at end_top_over").split()
    if case not in known:
        sys.exit(f"gen_case.py: unknown case {case}")
    main(case, out, *(float(v) for v in sys.argv[3:7]))
