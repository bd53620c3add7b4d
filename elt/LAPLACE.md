# elt/laplace.py: an independent Laplace solve of the drawn channel

    build/eltenv/bin/python elt/laplace.py GDS [--cell NAME] [--straight] [--levels N] [--verbose]

It prints one line `grid <h_um> wl <W/L>` per grid, coarsest first, and then
one line `wl <extrapolated W/L>`. On a bad input it exits with status 2 and
writes `laplace: refused: <reason>` on stderr. `--verbose` writes the node
counts, the times and the measured order to stderr. Stdout stays the same.

It shares no code with the Tcl procedure (`elt/elt.tcl`) and imports nothing
from the project. It imports only numpy, scipy, klayout and the Python
standard library. `tests/test_laplace.tcl` checks both facts: it reads the
import lines, and it traces with strace every file that a run opens.

## Set-up
`elt/requirements.txt` pins numpy 2.5.5, scipy 1.18.1 and klayout 0.30.12, the
KLayout Python package from PyPI, which reads the GDS, does the booleans and
meshes. `bash signoff/setup.sh eltenv` installs them into `build/eltenv`, a
venv of `/usr/bin/python3`. It installs with `--no-deps` and no pip cache,
then runs `pip check`, so nothing goes to HOME. The same code in
`signoff/setup.sh` makes `build/pyenv`. The make rule
`build/eltenv/requirements.txt: elt/requirements.txt` is in `char/char.mk`
beside the pyenv rule. `make setup` depends on it, so `make test`, and with it
`.ci/run`, installs it on a fresh machine.

## What it reads
- The cell: the GDS's one top cell, or `--cell NAME`, flattened.
  - gate = poly 66/20 AND diffusion 65/20.
  - drain = the diffusion not under poly that lies inside the hole of the
    one closed poly ring.
  - source = the rest of the diffusion not under poly.
- The channel solved is the gate piece that borders that drain. This
  includes the part of an exit arm that lies over the diffusion: there it is
  gate with source on both of its sides. The part of the arm off the
  diffusion is not gate.
- Gate pieces of other transistors in the same cell, which do not touch this
  drain, are left out and named on stderr. An example is gad_inv_x1's pfet
  fingers.
- `--straight` is for a two-edge gate, with poly across a diffusion strip and
  no ring. The diffusion not under poly must then be exactly two pieces
  beside the gate. The smaller of the two is called the drain. W/L does not
  depend on this choice, because the problem is linear. A test runs both
  orders.
- Refused, each with its reason (all are tested):
  - a missing path or a folder;
  - a file that is not a GDSII stream;
  - a GDS that KLayout cannot read (for example, one cut short);
  - no poly;
  - no poly over diffusion;
  - no closed poly ring around diffusion, such as an open (C-shaped) ring or
    rings that meet only at corner points;
  - more than one ring, whether side by side or nested;
  - with `--straight`, a single diffusion piece beside the gate (the drain
    touches the source);
  - `--straight` on a ring;
  - several top cells without `--cell`, or an unknown `--cell`;
  - `--levels` below 3.

  The code also refuses these, with no test input for them: a drain or
  source that does not border the gate, a gate edge that is only partly
  bordered by one diffusion piece, and a drain and a source that share an
  edge or a point.

## Model
- The channel is a sheet of uniform conductance.
- The drain edge is held at 1 V and the source edge at 0 V.
- Every other edge of the gate region carries no flux. These are the
  diffusion edges under the poly.
- W/L = I / (V · sheet conductance), the Dirichlet energy of the solution.
- Not modelled:
  - short-channel effects;
  - fringe fields;
  - mobility effects, including the corners' field crowding;
  - junctions, LDD, or anything in three dimensions.

Total-dose behaviour was not simulated, and no radiation or silicon results
are claimed.

## Method
- **Elements.** Linear (P1) finite elements on a triangulation of the gate
  polygon. The triangulation covers the drawn polygon exactly, including its
  45-degree edges and many-vertex edges.
- **Coarse grid.** KLayout's constrained Delaunay triangulation with quality
  refinement (`DPolygon.delaunay`, shortest edge / circumradius ≥ 1). The
  target triangle side is L/3, where L is estimated as 2 · area / perimeter
  of the gate region.
- **Finer grids.** Each finer grid splits every triangle into four at its
  edge midpoints. So the grids are nested, and h (printed: the longest edge)
  halves from one grid to the next. The default is 4 grids: h0, h0/2, h0/4
  and h0/8. The finest grid is about L/24 to L/16.
- **Convergence.** On nested conforming grids the P1 energy is an upper bound
  of the exact one, and it falls at every refinement. The tests check this.
- **Cross-check.** On each grid the energy is checked against the current
  summed at the drain nodes. The two must agree to 1e-6.
- **Linear solve.** scipy's SuperLU (COLAMD ordering), with one thread.
- **Extrapolation.** Richardson on the last three grids, with the order p
  measured from them:

      p = log2((W1 - W2) / (W2 - W3))
      W = W3 - (W2 - W3) / (2^p - 1)

  A re-entrant corner between fixed edges limits p. The square ring's inner
  corner is 270 degrees, which gives 4/3 in theory. The octagon's inner
  corner is 225 degrees, which gives 1.6. A smooth channel (the annulus)
  gives 2. The measured values in the table below are 1.30–1.37 for square
  rings, 1.55–1.58 for octagons and 1.92–1.97 for annuli, whole or half.
- **When there is no extrapolation.** If the last two grids agree to 1e-9,
  no extrapolation is made. This happens for the straight gate, whose exact
  solution is linear.
- **When the solve is refused.** It is refused as not converged if the grids
  do not fall monotonically, or if p lies outside [0.5, 4]. Both gates are
  tested just inside and just past their limits.
- **Time.** A square or octagonal ring with L 0.15–0.5 µm and an inner side of
  up to 2 µm takes about 1–2 s, single-threaded, on this machine. Each
  256-gon annulus of the tests takes about 3–3.5 s.

## Test results
Command: `tclsh tests/run.tcl tests/test_laplace.tcl` at commit 139e60b
(branch h-laplace; laplace.py as at 3ec7589). Result: 36 passed, 0 failed. The inputs are written by
`tests/cases/laplace/make_cases.py` from the numbers in that file, with
database unit 1 nm.

| case | W/L (extrapolated) | reference | difference |
|---|---|---|---|
| annulus R1 0.50 R2 0.75 (256-gon) | 15.498378 | 2π/ln 1.5 = 15.496242 | +0.014% |
| annulus R1 0.30 R2 0.90 (256-gon) | 5.719036 | 2π/ln 3 = 5.719202 | −0.003% |
| half annulus R1 0.50 R2 0.75: the diffusion cut along a diameter, no-flux edges | 7.749221 | π/ln 1.5 = 7.748121 | +0.014% |
| straight W 1.00 L 0.15 | 6.6666667 | 6.6666667 | 0 |
| straight W 0.42 L 0.50 (drain on either side) | 0.84 | 0.84 | 0 |
| square ring d 0.30 L 0.15 (d/L 2) | 10.23434 | 4d/L + 4·0.555 = 10.22 | +0.14% (Kc 0.5586) |
| square ring d 2.00 L 0.15 (d/L 13.3) | 55.56847 | 55.55333 | +0.03% (Kc 0.5588) |
| the same ring turned 45° (half diagonals 0.30/0.60) | 10.233851 | axis-aligned 10.234343 | −0.005% |

- **Limits of the 0.5% agreement.** The 0.5% agreement with the exact values
  fails when each exact value is moved by +0.6% or by −0.6%. It passes at
  ±0.4%.
- **Corner constant.** The square-ring cases are a sanity check within 1%.
  The corner constant from this solve, about 0.559, lies 0.7% above the
  facts' Kc ≈ 0.555 in Kc. In W/L that is 0.03–0.14%.
- **Extrapolated value against the finest grid.** In every case they differ
  by less than 0.16%. The largest differences are −0.152% for the ring with
  an exit arm and −0.139% for the turned ring. The test's bound is 0.5%, and
  the extrapolated value must lie below the finest grid.
- **4 grids against 5.** The extrapolations from 4 and 5 grids agree within
  0.002%. The square ring gives 10.234343 and 10.234149, and the octagon
  a 0.30 L 0.15 gives 16.723048 and 16.723108.
- **Exit arm** (ring d 0.30 L 0.15, arm 0.15 wide across the source). W/L is
  10.09455 with the arm to the right and 10.09459 with it to the left,
  against 10.23434 with no arm. Extending the arm further off the diffusion
  changes nothing.

The cell as drawn at this branch's base (8bb14bb) was solved with
`build/eltenv/bin/python elt/laplace.py build/gad_inv_x1/gad_inv_x1.gds`
(laplace.py at 3ec7589, GDS from `make CELL=gad_inv_x1 layout`). Its ring,
exit arm included, gives W/L 10.209064 (grids 10.413665, 10.288381, 10.240051,
10.221169; measured order 1.356). The facts give 10.21 for the same ring from
an earlier field solve. This run is not part of the tests.
