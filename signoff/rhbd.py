"""Radiation-hardening geometry check (Gaddra specification §5.5, RH.1-RH.4).

    $PYTHON_EXE signoff/rhbd.py NAME LAYOUT.gds REPORT [FIGURES.tcl]

Reads the one top cell of LAYOUT.gds, flattened (sky130 GDS layers, as in
the kit's klayout/tech/sky130A.lyp), and checks the rules of §5.5.  The
rules and the decisions taken to make them checkable are in
signoff/RHBD.md; in short:

  ndiff    = diff (65/20) not covered by psdm (94/20): a diffusion without
             an implant counts as n (the stricter choice)
  gate     = poly (66/20) over ndiff outside nwell (64/20): every such
             gate is taken as an nfet_01v8 gate, whatever its flavour
  island   = one merged ndiff polygon outside nwell that has a gate on it
  terminal = one merged polygon of island minus poly
  ptap     = tap (65/44) covered by psdm; a guard ring is a ptap polygon
             with a hole, and a hole of any ptap polygon is a ring's hole
  VGND     = the li1/met1/met2.. conductors reached, through mcon and
             vias, from a text "VGND" on a li1..met5 label, pin or
             drawing layer (tap and diffusion are not counted as wires)

  RH.1  every gate region (one merged polygon of poly over an island) has
        a hole (is a closed ring), and no stretch of the island's
        boundary that lies under the gate has its two ends on two
        different terminals (the exit arm's stretch has the source on
        both ends and passes)
  RH.2  each hole of a ring gate holds diffusion of its island (the inner
        terminal); every terminal and every other gate region that
        overlaps the hole lies wholly inside it (nested rings)
  RH.3  each island lies in the hole of a ptap ring; along each side of
        that hole the ring's strip (gr_width deep, the corner squares
        included) has licons covered by VGND li1; the gaps between
        neighbouring contacts, and from each corner of the hole to the
        nearest contact, are at most the side's pitch (§3.4): gr_pitch for
        a vertical strip, site_width for a horizontal strip whose centre
        line runs under a VGND met1 rail (the bottom strip), gr_top_pitch
        for any other horizontal strip (the top strip).  Figures are read
        from tech/figures.tcl through tclsh.
  RH.4  no nwell and no p-diffusion (diff with psdm) overlaps a hole of a
        ptap polygon

Prints one line "rhbd<TAB>NAME<TAB>pass|fail<TAB>reason" and exits 0 on
pass, 1 on fail, 2 when it cannot run (no klayout module, a missing, empty
or unreadable GDS, not exactly one top cell, no diffusion or tap drawn,
figures not readable, an internal error).  REPORT gets one line per
violation "RH.n<TAB>x, y um<TAB>box<TAB>message" (microns) and the counts.
Total-dose behaviour was not simulated; no radiation or silicon results
are claimed.
"""
import os
import subprocess
import sys

STATEMENT = ("No radiation or silicon results are claimed; total-dose behaviour "
             "was not simulated.")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "psdm": (94, 20), "nsdm": (93, 44), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
}
# conductors of the VGND search, and the cuts between neighbours
WIRES = ["li1", "met1", "met2", "met3", "met4", "met5"]
CUTS = [("mcon", "li1", "met1"), ("via", "met1", "met2"), ("via2", "met2", "met3"),
        ("via3", "met3", "met4"), ("via4", "met4", "met5")]
# GDS layer number of each wire; a text on its label (5), pin (16) or
# drawing (20) datatype names the wire under it
WIRE_TEXT_DT = (5, 16, 20)
FIGURES = ["gr_width", "gr_pitch", "gr_top_pitch", "site_width"]


def verdict(name, result, reason, code):
    reason = " ".join(str(reason).split())   # one line, no tabs
    print(f"rhbd\t{name}\t{result}\t{reason}")
    sys.exit(code)


def cannot(name, reason):
    verdict(name, "fail", "cannot run: " + reason, 2)


def read_figures(path):
    """Figures from tech/figures.tcl, read by tclsh through gad::F."""
    script = f"source {{{path}}}\n" + "".join(
        f"puts \"{f} [gad::F {f}]\"\n" for f in FIGURES)
    p = subprocess.run(["tclsh", "/dev/stdin"], input=script, capture_output=True, text=True, timeout=60)
    if p.returncode != 0:
        raise RuntimeError(f"tclsh could not read {path}: {(p.stderr.strip().splitlines() or [''])[0]}")
    figs = {}
    for ln in p.stdout.splitlines():
        k, v = ln.split()
        figs[k] = float(v)
    if sorted(figs) != sorted(FIGURES):
        raise RuntimeError(f"figures {FIGURES} not all read from {path}")
    return figs


class Check:
    def __init__(self, db, layout, top, figs):
        self.db = db
        self.dbu = layout.dbu
        self.layout = layout
        self.top = top
        self.r = {}
        for k, (ln, dt) in LAYERS.items():
            idx = layout.find_layer(ln, dt)
            reg = db.Region()
            if idx is not None:
                reg = db.Region(top.begin_shapes_rec(idx))
            reg.merge()
            self.r[k] = reg
        self.width = self.i(figs["gr_width"])
        self.pitch_side = self.i(figs["gr_pitch"])
        self.pitch_rail = self.i(figs["site_width"])
        self.pitch_top = self.i(figs["gr_top_pitch"])
        self.figs = figs
        self.viol = []
        self.side_lines = []
        self.counts = {}

    # -------------------------------------------------------------- helpers
    def i(self, um):
        """microns -> database units (integer)"""
        return int(round(um / self.dbu))

    def u(self, v):
        return f"{v * self.dbu:.3f}"

    def flag(self, rule, box, msg):
        c = box.center()
        self.viol.append((rule, f"{self.u(c.x)}, {self.u(c.y)} um",
                          f"({self.u(box.left)}, {self.u(box.bottom)}; "
                          f"{self.u(box.right)}, {self.u(box.top)})", msg))

    def reg(self, poly):
        return self.db.Region(poly)

    def hole_polys(self, poly):
        db = self.db
        return [db.Polygon(list(poly.each_point_hole(h))) for h in range(poly.holes())]

    # -------------------------------------------------------------- VGND
    def vgnd(self):
        """VGND-connected wire regions, by flooding from VGND texts."""
        db = self.db
        net = {w: db.Region() for w in WIRES}
        seeds = 0
        for w in WIRES:
            ln = LAYERS[w][0]
            probes = db.Region()
            for dt in WIRE_TEXT_DT:
                idx = self.layout.find_layer(ln, dt)
                if idx is None:
                    continue
                it = self.top.begin_shapes_rec(idx)
                while not it.at_end():
                    s = it.shape()
                    if s.is_text() and s.text_string == "VGND":
                        p = s.text.transformed(it.trans()).position()   # text_pos is not moved by a transformation
                        probes.insert(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
                        seeds += 1
                    it.next()
            if not probes.is_empty():
                net[w] = self.r[w].interacting(probes)
        self.counts["VGND texts"] = seeds
        while True:
            before = [(net[w].count(), net[w].area()) for w in WIRES]
            for cut, a, b in CUTS:
                va = self.r[cut].overlapping(net[a])
                vb = self.r[cut].overlapping(net[b])
                net[b] = net[b] + self.r[b].overlapping(va)
                net[a] = net[a] + self.r[a].overlapping(vb)
                net[a].merge()
                net[b].merge()
            after = [(net[w].count(), net[w].area()) for w in WIRES]
            if after == before:
                break
        return net

    # -------------------------------------------------------------- rules
    def run(self):
        r = self.r
        ndiff = (r["diff"] - r["psdm"]) - r["nwell"]
        pdiff = r["diff"] & r["psdm"]
        ptap = r["tap"] & r["psdm"]
        ptap.merge()
        islands = [p for p in ndiff.each_merged() if not (self.reg(p) & r["poly"]).is_empty()]
        self.counts["n-diffusion islands with a gate"] = len(islands)
        ngates = nrings = 0
        for d in islands:
            g, rings = self.rh12(d)
            ngates += g
            nrings += rings
        self.counts["nMOS gate regions"] = ngates
        self.counts["ring gate regions"] = nrings
        holes = []
        for p in ptap.each_merged():
            for h in self.hole_polys(p):
                holes.append((p, h))
        self.counts["guard-ring holes"] = len(holes)
        self.rh3(islands, holes, r)
        self.rh4(holes, r["nwell"], pdiff)

    def rh12(self, d):
        """RH.1 and RH.2 on one n-diffusion island d (a Polygon)."""
        db = self.db
        D = self.reg(d)
        G = D & self.r["poly"]
        T = D - self.r["poly"]
        terms = list(T.each_merged())
        gates = list(G.each_merged())
        # island boundary under the gate, as chains of edges joined end to end
        under = D.edges() & G
        edges = list(under.each())
        parent = list(range(len(edges)))

        def find(k):
            while parent[k] != k:
                parent[k] = parent[parent[k]]
                k = parent[k]
            return k
        at = {}
        for k, e in enumerate(edges):
            for pt in (e.p1, e.p2):
                key = (pt.x, pt.y)
                if key in at:
                    parent[find(k)] = find(at[key])
                else:
                    at[key] = k
        ends = {}
        for k, e in enumerate(edges):
            for pt in (e.p1, e.p2):
                ends.setdefault((pt.x, pt.y), []).append(k)
        chains = {}
        for k in range(len(edges)):
            chains.setdefault(find(k), []).append(k)
        tregs = [self.reg(t) for t in terms]
        for ks in chains.values():
            touched = set()
            box = db.Box()
            for k in ks:
                box += edges[k].bbox()
                for pt in (edges[k].p1, edges[k].p2):
                    if len(ends[(pt.x, pt.y)]) > 1:
                        continue   # a joint inside the chain
                    probe = db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
                    for ti, tr in enumerate(tregs):
                        if not tr.interacting(probe).is_empty():
                            touched.add(ti)
            if len(touched) > 1:
                self.flag("RH.1", box, "diffusion edge (field-oxide edge) under the gate runs from "
                          f"one terminal to another ({len(touched)} terminals at its ends)")
        rings = 0
        for g in gates:
            if g.holes() == 0:
                self.flag("RH.1", g.bbox(), "gate region is not a closed ring (no hole)")
                continue
            rings += 1
            for h in self.hole_polys(g):
                H = self.reg(h)
                inner = D & H
                if inner.is_empty():
                    self.flag("RH.2", h.bbox(), "ring gate's hole holds no diffusion (no inner terminal)")
                for t, tr in zip(terms, tregs):
                    if not (tr & H).is_empty() and not (tr - H).is_empty():
                        self.flag("RH.2", t.bbox(), "terminal lies partly inside and partly outside a ring")
                for g2 in gates:
                    if g2 is g:
                        continue
                    G2 = self.reg(g2)
                    if not (G2 & H).is_empty() and not (G2 - H).is_empty():
                        self.flag("RH.2", g2.bbox(), "gate region lies partly inside another ring's hole")
        return len(gates), rings

    def rh3(self, islands, holes, r):
        db = self.db
        net = self.vgnd()
        vgnd_li = net["li1"]
        vgnd_m1 = net["met1"]
        contacted = r["licon"].inside(vgnd_li)
        used = {}
        for d in islands:
            D = self.reg(d)
            found = None
            for k, (p, h) in enumerate(holes):
                if h.bbox().contains(d.bbox().p1) and h.bbox().contains(d.bbox().p2) \
                        and (D - self.reg(h)).is_empty():
                    found = k
                    break
            if found is None:
                self.flag("RH.3", d.bbox(), "n-diffusion island of an nMOS is not inside a closed p+ tap ring")
            else:
                used[found] = True
        nsides = 0
        for k in sorted(used):
            p, h = holes[k]
            cuts = contacted.inside(self.reg(p))
            centres = [c.bbox().center() for c in cuts.each()]
            nsides += self.sides(h, centres, vgnd_m1)
        self.counts["contacted ring sides"] = nsides
        self.counts["guard rings around nMOS"] = len(used)

    def sides(self, h, centres, vgnd_m1):
        """RH.3 contact pitch along each side of one ring hole h."""
        db = self.db
        W = self.width
        pts = list(h.each_point_hull())
        n = len(pts)
        count = 0
        for k in range(n):
            a, b = pts[k], pts[(k + 1) % n]
            if a.x != b.x and a.y != b.y:
                self.flag("RH.3", db.Box(a, b), "ring hole side is not horizontal or vertical")
                continue
            horiz = a.y == b.y
            mid = db.Point((a.x + b.x) // 2, (a.y + b.y) // 2)
            # outward: the side of the edge away from the hole
            if horiz:
                s0, s1 = sorted((a.x, b.x))
                up = not h.inside(db.Point(mid.x, mid.y + 1))
                y0, y1 = (a.y, a.y + W) if up else (a.y - W, a.y)
                band = db.Box(s0 - W, y0, s1 + W, y1)
                along = [c.x for c in centres if band.contains(c)]
                cl = db.Edges(db.Edge(s0, (y0 + y1) // 2, s1, (y0 + y1) // 2))
                rail = (cl - vgnd_m1).is_empty()
                pitch = self.pitch_rail if rail else self.pitch_top
                what = ("top" if up else "bottom") + (" strip (on the VGND rail)" if rail else " strip")
            else:
                s0, s1 = sorted((a.y, b.y))
                right = not h.inside(db.Point(mid.x + 1, mid.y))
                x0, x1 = (a.x, a.x + W) if right else (a.x - W, a.x)
                band = db.Box(x0, s0 - W, x1, s1 + W)
                along = [c.y for c in centres if band.contains(c)]
                pitch = self.pitch_side
                what = ("right" if right else "left") + " strip"
            count += 1
            along.sort()
            if not along:
                self.side_lines.append((what, f"{self.u(s0)}..{self.u(s1)} um", 0, "-", self.u(pitch)))
                self.flag("RH.3", band, f"{what}: no licon contacted to VGND through li1"
                          + ("" if self.counts["VGND texts"] else " (no VGND text in the layout)"))
                continue
            greatest = max([along[0] - s0, s1 - along[-1]] + [q - p for p, q in zip(along, along[1:])])
            self.side_lines.append((what, f"{self.u(s0)}..{self.u(s1)} um", len(along),
                                    self.u(greatest), self.u(pitch)))
            gaps = [(along[0] - s0, s0, along[0], "corner to first contact")]
            gaps += [(q - p, p, q, "neighbouring contacts") for p, q in zip(along, along[1:])]
            gaps.append((s1 - along[-1], along[-1], s1, "last contact to corner"))
            for g, p, q, kind in gaps:
                if g > pitch:
                    box = db.Box(p, band.bottom, q, band.top) if horiz else db.Box(band.left, p, band.right, q)
                    self.flag("RH.3", box, f"{what}: {kind} {self.u(g)} um apart, more than the "
                              f"pitch {self.u(pitch)} um")
        return count

    def rh4(self, holes, nwell, pdiff):
        for p, h in holes:
            H = self.reg(h)
            for what, layer in (("n-well", nwell), ("p-diffusion", pdiff)):
                x = layer & H
                if not x.is_empty():
                    self.flag("RH.4", x.bbox(), f"{what} inside a guard ring's hole")


def main(argv):
    if len(argv) not in (4, 5):
        cannot("-", "usage: rhbd.py NAME LAYOUT.gds REPORT [FIGURES.tcl]")
    name, gds, report = argv[1:4]
    here = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    figfile = argv[4] if len(argv) == 5 else os.path.join(here, "tech", "figures.tcl")
    try:
        import klayout.db as db
    except ImportError as e:
        cannot(name, f"no klayout module in {sys.executable} ({e})")
    if not os.path.isfile(gds):
        cannot(name, f"no GDS file {gds}")
    if os.path.getsize(gds) == 0:
        cannot(name, f"GDS file {gds} is empty")
    try:
        figs = read_figures(figfile)
    except Exception as e:
        cannot(name, f"figures not read: {e}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except Exception as e:
        cannot(name, f"{gds} is not a readable GDS ({str(e).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        cannot(name, f"{gds} has {len(tops)} top cells, not one")
    top = tops[0]
    try:
        chk = Check(db, layout, top, figs)
        if chk.r["diff"].is_empty() and chk.r["tap"].is_empty():
            cannot(name, f"no diffusion or tap drawn in {top.name} of {gds}")
        chk.run()
    except SystemExit:
        raise
    except Exception as e:
        cannot(name, f"internal error: {type(e).__name__}: {e}")
    rules = ["RH.1", "RH.2", "RH.3", "RH.4"]
    per = {k: sum(1 for v in chk.viol if v[0] == k) for k in rules}
    with open(report, "w") as f:
        f.write(f"# rhbd {name}: {gds}, top cell {top.name}, dbu {chk.dbu} um\n")
        f.write("# figures (tech/figures.tcl): " +
                ", ".join(f"{k} {v}" for k, v in sorted(figs.items())) + "\n")
        for k, v in chk.counts.items():
            f.write(f"# {k}: {v}\n")
        for k in rules:
            f.write(f"# {k} violations: {per[k]}\n")
        f.write(f"# {STATEMENT}\n")
        for side in chk.side_lines:
            f.write("side\t{}\t{}\t{} contacts\tgreatest gap {} um\tpitch {} um\n".format(*side))
        for v in chk.viol:
            f.write("\t".join(v) + "\n")
    summary = (f"{chk.counts['nMOS gate regions']} nMOS gate regions "
               f"({chk.counts['ring gate regions']} rings), "
               f"{chk.counts['n-diffusion islands with a gate']} n-diffusion islands, "
               f"{chk.counts['guard rings around nMOS']} guard rings, "
               f"{chk.counts['contacted ring sides']} ring sides checked")
    if chk.viol:
        fired = "; ".join(f"{k}: {per[k]}" for k in rules if per[k])
        first = chk.viol[0]
        verdict(name, "fail", f"{fired} violation(s); first {first[0]} at {first[1]}: {first[3]} "
                f"(all in {report})", 1)
    verdict(name, "pass", f"RH.1-RH.4: 0 violations; {summary}", 0)


if __name__ == "__main__":
    main(sys.argv)
