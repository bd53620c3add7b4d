#!/usr/bin/env python3
"""Independent 2-D Laplace solve of a drawn MOS channel: its W/L.

    build/eltenv/bin/python elt/laplace.py GDS [--cell NAME] [--straight] [--levels N] [--verbose]

Reads the cell (the GDS's one top cell, or --cell NAME), flattened, and takes
    gate   = poly (66/20) AND diffusion (65/20)
    drain  = the diffusion not under poly that lies inside the hole of the
             one closed poly ring (an enclosed-layout transistor), and
    source = the rest of the diffusion not under poly.
The channel solved is the gate piece that borders that drain; gate pieces of
other transistors in the cell (not touching this drain) are named on stderr
and left out.
With --straight (a two-edge gate: poly across a diffusion strip, no ring) the
diffusion not under poly must be exactly two pieces beside the gate; the
smaller of the two is called the drain.  W/L does not depend on which side
is the drain: the problem is linear and swapping the potentials only changes
the sign of the current.

Model: sheet conductance, the drain edge held at 1 V and the source edge at
0 V, every other edge of the gate region (a diffusion edge under the poly)
without flux.  No short-channel, fringe or mobility effect is modelled.
Then W/L = I / (V * sheet conductance) = the Dirichlet energy of the solution.

Method: linear (P1) finite elements on a triangulation of the gate polygon.
The coarse mesh is a constrained, quality-refined Delaunay triangulation
(KLayout's DPolygon.delaunay, shortest edge / circumradius >= 1, triangle
side about L/3, L estimated as 2 * area / perimeter of the gate region).
Each finer grid splits every triangle into four (edge midpoints), so the
grids are nested and every grid covers the drawn polygon exactly (45-degree
and many-vertex edges included).  The P1 energy is an upper bound of the
exact one and falls monotonically under nested refinement.  The grids are
h0, h0/2, h0/4, h0/8 (h = the longest triangle edge); the extrapolated value
is Richardson's on the last three grids with the order p measured from them,
p = log2((W1 - W2) / (W2 - W3)), W = W3 - (W2 - W3) / (2^p - 1).  A corner of
the gate region where the domain angle exceeds 180 degrees between fixed
edges (a square ring's inner corner: 270 degrees) limits p to about 4/3;
a smooth channel (annulus) gives p near 2.  When the last two grids agree to
1e-9 (a straight gate, whose exact solution is linear) no extrapolation is
made.  If the grids do not fall monotonically or p lies outside [0.5, 4],
the solve is refused as not converged.  On each grid the energy is checked
against the current summed at the drain nodes (they must agree to 1e-6).

Output (stdout): one line `grid <h_um> wl <W/L>` per grid, coarsest first,
then `wl <extrapolated W/L>`.  Any bad input exits with status 2 and a line
`laplace: refused: <reason>` on stderr.  --verbose writes the measured order,
node counts and times to stderr.

This file shares no code with the project's Tcl procedure (elt/elt.tcl)
and imports nothing from the project.
"""
import os
import sys

# at most one thread for any numerical library (the CI machine is shared)
for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")

import argparse
import time

import numpy as np
import scipy.sparse as sp
import scipy.sparse.linalg as spla
import klayout.db as kdb

POLY = (66, 20)
DIFF = (65, 20)
LEVELS = 4          # nested grids h0, h0/2, h0/4, h0/8
H0_PER_L = 3.0      # coarse triangle side = L / 3
MAX_NODES = 400000  # a guard: refuse rather than run for minutes


class Refused(Exception):
    pass


# ----------------------------------------------------------------- reading
def read_cell(path, cellname):
    if not os.path.exists(path):
        raise Refused(f"no such file: {path}")
    if not os.path.isfile(path):
        raise Refused(f"not a file: {path}")
    with open(path, "rb") as f:
        head = f.read(4)
    # a GDSII stream starts with its HEADER record: length 6, type 0x0002
    if head != b"\x00\x06\x00\x02":
        raise Refused(f"not a GDSII stream (no HEADER record at the start): {path}")
    ly = kdb.Layout()
    try:
        ly.read(path)
    except Exception as e:  # klayout raises RuntimeError on a damaged stream
        raise Refused(f"cannot read the GDS {path}: {str(e).splitlines()[0]}")
    if cellname is not None:
        cell = ly.cell(cellname)
        if cell is None:
            raise Refused(f"no cell named {cellname} in {path}")
    else:
        tops = ly.top_cells()
        if len(tops) != 1:
            names = " ".join(sorted(c.name for c in tops))
            raise Refused(f"{len(tops)} top cells in {path} ({names}); name one with --cell")
        cell = tops[0]
    return ly, cell


def layer_region(ly, cell, ld):
    li = ly.find_layer(*ld)
    if li is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(li)).merged()


# ----------------------------------------------------------------- geometry
def poly_edges(polys):
    """the edges (hull and holes) of integer polygons: an (E, 4) int64 array."""
    out = []
    for p in polys:
        for e in p.each_edge():
            out.append((e.p1.x, e.p1.y, e.p2.x, e.p2.y))
    return np.array(out, dtype=np.int64).reshape(-1, 4)


def on_edges(ge, fe):
    """for each edge of ge: does it lie entirely on one edge of fe?  Exact
    integer arithmetic (collinear, both ends within the other edge's span).
    A gate edge only partly bordered by a region is refused by the caller's
    checks (the drain or the source would then end inside a gate edge)."""
    if len(fe) == 0:
        return np.zeros(len(ge), dtype=bool)
    a = ge[:, None, 0:2]
    b = ge[:, None, 2:4]
    c = fe[None, :, 0:2]
    d = fe[None, :, 2:4] - c
    def cross(u, v):
        return u[..., 0] * v[..., 1] - u[..., 1] * v[..., 0]
    def dot(u, v):
        return u[..., 0] * v[..., 0] + u[..., 1] * v[..., 1]
    dd = dot(d, d)
    col = (cross(d, a - c) == 0) & (cross(d, b - c) == 0)
    ta = dot(a - c, d)
    tb = dot(b - c, d)
    inside = (ta >= 0) & (ta <= dd) & (tb >= 0) & (tb <= dd)
    whole = np.any(col & inside, axis=1)
    # partly: collinear and overlapping by a positive length, but not whole
    lo = np.minimum(ta, tb)
    hi = np.maximum(ta, tb)
    part = np.any(col & (hi > 0) & (lo < dd) & ~inside, axis=1)
    if np.any(part & ~whole):
        i = int(np.flatnonzero(part & ~whole)[0])
        raise Refused("a gate edge is only partly bordered by one diffusion piece"
                      f" (edge {tuple(int(v) for v in ge[i])} in database units)")
    return whole


def channel(ly, cell, straight):
    """-> (gate Polygon, drain edges, source edges); edges as (E, 4) arrays in database units."""
    poly = layer_region(ly, cell, POLY)
    diff = layer_region(ly, cell, DIFF)
    where = f"cell {cell.name}"
    if poly.is_empty():
        raise Refused(f"no poly (66/20) in {where}")
    if diff.is_empty():
        raise Refused(f"no diffusion (65/20) in {where}")
    gate = (poly & diff).merged()
    if gate.is_empty():
        raise Refused(f"no poly over diffusion (66/20 AND 65/20 is empty) in {where}")
    rest = (diff - poly).merged()       # diffusion not under poly, in pieces
    # the poly's holes that hold diffusion: the rings of the cell
    rings = []
    for p in poly.each():
        for i in range(p.holes()):
            hole = kdb.Region(kdb.Polygon(list(p.each_point_hole(i))))
            if not rest.inside(hole).is_empty():
                rings.append(hole)
    if straight:
        if rings:
            raise Refused(f"--straight given, but the poly closes a ring around diffusion in {where}")
        pieces = [kdb.Region(q) for q in rest.interacting(gate).each()]
        if not pieces:
            raise Refused(f"no diffusion beside the gate in {where}")
        if len(pieces) == 1:
            raise Refused(f"the drain touches the source: the diffusion beside the gate is one piece in {where}")
        if len(pieces) > 2:
            raise Refused(f"{len(pieces)} diffusion pieces border the gate in {where}; a straight gate has two")
        pieces.sort(key=lambda r: r.area())
        drain, source = pieces[0], pieces[1]
    else:
        if not rings:
            raise Refused(f"no enclosed drain: no closed poly ring holds diffusion in {where}"
                          " (a straight gate needs --straight)")
        if len(rings) > 1:
            raise Refused(f"more than one ring: {len(rings)} closed poly rings hold diffusion in {where}")
        drain = rest.inside(rings[0])
        source = rest.not_inside(rings[0])
        if source.is_empty():
            raise Refused(f"no source: no diffusion outside the ring in {where}")
        # the ring's channel: the gate piece that borders the enclosed drain;
        # gate pieces of other transistors of the cell (not touching this
        # drain) are left out and named on stderr
        ring_gate = gate.interacting(drain)
        others = gate.count() - ring_gate.count()
        if ring_gate.count() > 1:
            raise Refused(f"the gate bordering the drain is {ring_gate.count()} separate pieces in {where}")
        if ring_gate.is_empty():
            raise Refused(f"the drain does not border the gate in {where}")
        if others:
            print(f"laplace: note: {others} other gate piece(s) in {where} (other transistors) are not solved",
                  file=sys.stderr)
        gate = ring_gate
    if gate.count() > 1:
        raise Refused(f"the gate region (poly AND diffusion) is {gate.count()} separate pieces in {where}; a straight gate has one")
    if not drain.interacting(source).is_empty():
        raise Refused(f"the drain touches the source (diffusion not under poly) in {where}")
    g = next(gate.each())
    ge = poly_edges([g])
    lab = np.full(len(ge), -1, dtype=int)
    ond = on_edges(ge, poly_edges(drain.each()))
    ons = on_edges(ge, poly_edges(source.each()))
    if np.any(ond & ons):
        raise Refused(f"the drain touches the source along the gate's edge in {where}")
    lab[ond] = 1
    lab[ons] = 0
    if not np.any(ond):
        raise Refused(f"the drain does not border the gate in {where}")
    if not np.any(ons):
        raise Refused(f"the source does not border the gate in {where}")
    de = ge[ond]
    se = ge[ons]
    return g, de, se


# ----------------------------------------------------------------- mesh
def coarse_mesh(gpoly, dbu):
    """Constrained quality Delaunay triangulation of the gate polygon (um)."""
    dp = gpoly.to_dtype(dbu)
    area = dp.area()
    perim = dp.perimeter()
    lest = 2.0 * area / perim
    h0 = lest / H0_PER_L
    tris = dp.delaunay(np.sqrt(3.0) / 4.0 * h0 * h0, 1.0)
    pts = []
    for t in tris:
        q = list(t.each_point_hull())
        if len(q) != 3:
            raise Refused("the triangulation gave a non-triangle")
        pts.extend((p.x, p.y) for p in q)
    pts = np.array(pts, dtype=float)
    # merge the triangles' shared corners (1e-7 um is far below the 1 nm grid)
    key = np.round(pts / 1e-7).astype(np.int64)
    xy_keys, inv = np.unique(key, axis=0, return_inverse=True)
    inv = inv.reshape(-1)
    xy = np.zeros((len(xy_keys), 2))
    np.add.at(xy, inv, pts)
    cnt = np.bincount(inv, minlength=len(xy_keys)).astype(float)
    xy /= cnt[:, None]
    tri = inv.reshape(-1, 3)
    # orient counter-clockwise
    a = signed_area(xy, tri)
    flip = a < 0
    tri[flip] = tri[flip][:, [0, 2, 1]]
    if np.any(np.abs(a) < 1e-14):
        raise Refused("the triangulation gave a degenerate triangle")
    tarea = np.abs(a).sum()
    if abs(tarea - area) > 1e-9 * max(area, 1e-12) + 1e-12:
        raise Refused(f"the triangulation covers {tarea} um2, not the gate's {area} um2")
    return xy, tri, lest


def signed_area(xy, tri):
    p0, p1, p2 = xy[tri[:, 0]], xy[tri[:, 1]], xy[tri[:, 2]]
    return 0.5 * ((p1[:, 0] - p0[:, 0]) * (p2[:, 1] - p0[:, 1])
                  - (p2[:, 0] - p0[:, 0]) * (p1[:, 1] - p0[:, 1]))


def mesh_edges(tri):
    e = np.sort(np.vstack([tri[:, [0, 1]], tri[:, [1, 2]], tri[:, [2, 0]]]), axis=1)
    uniq, inv, cnt = np.unique(e, axis=0, return_inverse=True, return_counts=True)
    return uniq, inv.reshape(-1), cnt


def seg_distance(p, segs):
    """distance of each point p (M,2) to the nearest segment of segs (S,4)."""
    if len(segs) == 0:
        return np.full(len(p), np.inf)
    a = segs[None, :, 0:2]
    b = segs[None, :, 2:4]
    d = b - a
    t = np.einsum("msk,msk->ms", p[:, None, :] - a, d) / np.maximum(np.einsum("msk,msk->ms", d, d), 1e-30)
    t = np.clip(t, 0.0, 1.0)
    q = a + t[:, :, None] * d
    return np.sqrt(((p[:, None, :] - q) ** 2).sum(axis=2)).min(axis=1)


def edges_um(ed, dbu):
    return ed.astype(float) * dbu


def label_boundary(xy, tri, dsegs, ssegs):
    """boundary edges (B,2) of the mesh and their labels: 1 drain, 0 source, -1 no flux."""
    uniq, _, cnt = mesh_edges(tri)
    bed = uniq[cnt == 1]
    if np.any(cnt > 2):
        raise Refused("the triangulation is not a manifold mesh")
    tol = 1e-6
    lab = np.full(len(bed), -1, dtype=int)
    ends = [xy[bed[:, 0]], xy[bed[:, 1]], 0.5 * (xy[bed[:, 0]] + xy[bed[:, 1]])]
    ond = np.all([seg_distance(p, dsegs) < tol for p in ends], axis=0)
    ons = np.all([seg_distance(p, ssegs) < tol for p in ends], axis=0)
    lab[ond] = 1
    lab[ons] = 0
    if np.any(ond & ons):
        raise Refused("the drain touches the source along the gate's edge")
    return bed, lab


def refine(xy, tri, bed, lab):
    """split each triangle into four at its edge midpoints (nested grids)."""
    uniq, inv, _ = mesh_edges(tri)
    n = len(xy)
    xy2 = np.vstack([xy, 0.5 * (xy[uniq[:, 0]] + xy[uniq[:, 1]])])
    T = len(tri)
    m01 = n + inv[0:T]
    m12 = n + inv[T:2 * T]
    m20 = n + inv[2 * T:3 * T]
    t0, t1, t2 = tri[:, 0], tri[:, 1], tri[:, 2]
    tri2 = np.vstack([np.column_stack([t0, m01, m20]),
                      np.column_stack([m01, t1, m12]),
                      np.column_stack([m20, m12, t2]),
                      np.column_stack([m01, m12, m20])])
    # boundary edges: each splits in two, keeping its label
    idx = np.searchsorted(uniq[:, 0] * (n + 1) + uniq[:, 1], bed[:, 0] * (n + 1) + bed[:, 1])
    mid = n + idx
    bed2 = np.vstack([np.column_stack([bed[:, 0], mid]), np.column_stack([mid, bed[:, 1]])])
    bed2 = np.sort(bed2, axis=1)
    lab2 = np.concatenate([lab, lab])
    return xy2, tri2, bed2, lab2


# ----------------------------------------------------------------- solve
def solve(xy, tri, bed, lab):
    """P1 FEM, u = 1 on drain edges, 0 on source edges; -> Dirichlet energy."""
    n = len(xy)
    p0, p1, p2 = xy[tri[:, 0]], xy[tri[:, 1]], xy[tri[:, 2]]
    area = signed_area(xy, tri)
    b = np.column_stack([p1[:, 1] - p2[:, 1], p2[:, 1] - p0[:, 1], p0[:, 1] - p1[:, 1]])
    c = np.column_stack([p2[:, 0] - p1[:, 0], p0[:, 0] - p2[:, 0], p1[:, 0] - p0[:, 0]])
    ke = (b[:, :, None] * b[:, None, :] + c[:, :, None] * c[:, None, :]) / (4.0 * area[:, None, None])
    rows = np.repeat(tri, 3, axis=1).reshape(-1)
    cols = np.tile(tri, (1, 3)).reshape(-1)
    K = sp.csr_matrix((ke.reshape(-1), (rows, cols)), shape=(n, n))
    u = np.full(n, np.nan)
    dnodes = np.unique(bed[lab == 1])
    snodes = np.unique(bed[lab == 0])
    if np.intersect1d(dnodes, snodes).size:
        raise Refused("the drain touches the source at a point of the gate's edge")
    u[dnodes] = 1.0
    u[snodes] = 0.0
    fixed = ~np.isnan(u)
    free = np.flatnonzero(~fixed)
    fx = np.flatnonzero(fixed)
    Kff = K[free][:, free].tocsc()
    rhs = -(K[free][:, fx] @ u[fx])
    lu = spla.splu(Kff, permc_spec="COLAMD")
    u[free] = lu.solve(rhs)
    if not np.all(np.isfinite(u)):
        raise Refused("the linear solve failed")
    energy = float(u @ (K @ u))
    # the current into the drain, from the residual, as a cross-check
    r = K @ u
    idrain = float(r[dnodes].sum())
    return energy, idrain


def extrapolate(ws):
    w1, w2, w3 = ws[-3], ws[-2], ws[-1]
    d1, d2 = w1 - w2, w2 - w3
    if abs(d2) <= 1e-9 * abs(w3):
        return w3, None
    if not (d1 > 0 and d2 > 0):
        raise Refused(f"the grids do not converge monotonically: {w1!r} {w2!r} {w3!r}")
    p = np.log2(d1 / d2)
    if not (0.5 <= p <= 4.0):
        raise Refused(f"the measured order {p:.3f} lies outside [0.5, 4]: grids {w1!r} {w2!r} {w3!r}")
    return w3 - d2 / (2.0 ** p - 1.0), p


def main(argv):
    ap = argparse.ArgumentParser(prog="laplace.py", description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--cell")
    ap.add_argument("--straight", action="store_true",
                    help="a two-edge gate: the two diffusion pieces beside the gate are drain and source")
    ap.add_argument("--levels", type=int, default=LEVELS,
                    help=f"number of nested grids (at least 3; default {LEVELS})")
    ap.add_argument("--verbose", action="store_true")
    a = ap.parse_args(argv)
    if a.levels < 3:
        raise Refused(f"--levels {a.levels}: the extrapolation needs at least 3 grids")
    t0 = time.time()
    ly, cell = read_cell(a.gds, a.cell)
    gpoly, de, se = channel(ly, cell, a.straight)
    dbu = ly.dbu
    xy, tri, lest = coarse_mesh(gpoly, dbu)
    bed, lab = label_boundary(xy, tri, edges_um(de, dbu), edges_um(se, dbu))
    ws = []
    out = []
    for k in range(a.levels):
        if k:
            xy, tri, bed, lab = refine(xy, tri, bed, lab)
        if len(xy) > MAX_NODES:
            raise Refused(f"grid {k} would have {len(xy)} nodes (more than {MAX_NODES})")
        uniq, _, _ = mesh_edges(tri)
        h = float(np.sqrt(((xy[uniq[:, 0]] - xy[uniq[:, 1]]) ** 2).sum(axis=1)).max())
        w, idr = solve(xy, tri, bed, lab)
        # two readings of one current: the Dirichlet energy and the sum of
        # the residuals at the drain nodes; they differ only by round-off
        if not abs(w - idr) <= 1e-6 * abs(w):
            raise Refused(f"grid {k}: the energy {w!r} and the drain current {idr!r} disagree")
        ws.append(w)
        out.append(f"grid {h:.6g} wl {w:.8g}")
        if a.verbose:
            print(f"laplace: grid {k}: {len(xy)} nodes, {len(tri)} triangles, h {h:.4g} um,"
                  f" energy {w:.8g}, drain current {idr:.8g}, {time.time() - t0:.2f} s", file=sys.stderr)
    wl, p = extrapolate(ws)
    out.append(f"wl {wl:.8g}")
    if a.verbose:
        print(f"laplace: L estimate {lest:.4g} um; Richardson on the last three grids, measured order "
              + ("none (grids agree)" if p is None else f"{p:.3f}"), file=sys.stderr)
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Refused as e:
        print(f"laplace: refused: {e}", file=sys.stderr)
        sys.exit(2)
