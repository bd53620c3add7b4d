# elt/ -- the ELT aspect-ratio procedure and its sweep

Gaddra specification §5.1-§5.3 and §5.6.  Total-dose behaviour was not
simulated; no radiation or silicon results are claimed.  Every figure
below names the run that made it.

| file | what it is |
|---|---|
| `elt.tcl` | the procedure: `elt::square_wl/_w/_din`, `elt::annular_geom/_wl/_w/_din`, `elt::annular_din_min`, `elt::magic_w` |
| `laplace.py` | the independent Laplace solve of a drawn channel (its own tests: tests/test_laplace.tcl; it shares no code with `elt.tcl`) |
| `sweep.txt`, `sweep_draw.tcl` | the sweep's geometries, and the Magic Tcl script that paints one with `cells/draw.tcl`'s procedures |
| `elt.mk` | `make sweep`, `make sweep-<NAME>`, `make elt-fit` |
| `sweep_lib.tcl`, `sweep_report.tcl` | readers of each tool's output; the report `sweep.md` |
| `sweep.md` | the committed sweep report (a copy of one whole `make -j2 sweep` run) |
| `fit.txt`, `fit.tcl`, `fit.md` | the geometries the constants were fitted on, the fit, and its committed report |

## The model

An enclosed-layout transistor (ELT) is a closed poly ring of width L
(the gate length) around the inner diffusion (the drain), inside the
outer diffusion (the source).  The procedure treats the channel as a
sheet of uniform conductance with the drain edge and the source edge each
at one potential and no current through the channel's other edges; W/L is
then the channel's conductance in squares and W = (W/L) L.  This is the
model the Laplace solve uses too; neither models the device physics
beyond it (velocity saturation, the corners' threshold, fringing).

### Square ring (`elt::square_wl din L a`)

    W/L = 4 din/L + 4 Kc - ka_sq (a/L)^pa_sq

| term | where it comes from |
|---|---|
| 4 din/L | the four straight gate edges, din x L each, current straight across.  The split into straight edges and corner regions is the one Gaddra specification §5.2 names for the reference paper's cited works; of those, only the titles are at hand ("Aspect ratio calculation in n-channel MOSFETs with a gate-enclosed layout", Giraldo et al. 2000; "Techniques for square ELT simulation: a comparative study", Vaz et al. 2015), so the form here is derived, not taken from their text. |
| 4 Kc | the four L x L corner squares and the field they bend.  Kc is the project's own fit to `elt/laplace.py` (`elt/fit.md`, run named there): the mean of (W/L - 4 din/L)/4 over the square rings of `fit.txt` without an arm and din/L >= 1. Magic's mean perimeter counts Kc = 1. |
| ka_sq (a/L)^pa_sq | the exit arm, a poly strip a wide flush with the ring's left outer edge (as gad_inv_x1 and `draw::elt_arm` draw it) carried up across the source.  In the field solve the arm's channel is bounded by source on both long sides, so it does not simply take a/(2L) away (Magic's a/2 of W): it covers the corner square's outer edge, where little current flows, and the fit gives a term of a few hundredths of a square at a = L that falls as about the fourth power of a/L.  Fitted (`fit.md`) on rings with and without a 0.15 um arm at L 0.15-0.5 um; the procedure refuses a > L, outside the fitted range. |

Stated accuracy against the Laplace solve: 0.5% for din/L >= 1 (the
spread of the fitted Kc is below 0.1% of it), 2.5% below (the corners
begin to interact: at din/L 0.56, sq_d028_l050_a000, the form is high by
the figure in `sweep.md`).  tests/test_elt.tcl holds the sweep's square
rows to these limits.

### Annular ring (`elt::annular_wl din L a`)

The annular ring Magic can paint is an octagon with 45-degree sides
(`elt::annular_geom`, `draw::elt_annular`): the inner octagon is din
across its flats, with corner cuts of leg ci = din/(2 + sqrt 2) on the
0.005 um grid (a regular octagon, to the grid); the outer octagon is
din + 2L across, with cuts of leg co = ci + L(2 - sqrt 2) rounded down to
the grid, so that the 45-degree sides are no narrower than L (poly.1a);
their drawn width ld is a little over L.

    W/L = sum_i t_i / ln(a2_i / a1_i)  -  8 d8 (a1/a2)  -  ka_an (a/L)^pa_an

| term | where it comes from |
|---|---|
| sum_i t_i / ln(a2_i/a1_i) | the logarithmic annulus, the form Gaddra specification §5.2 names for the annular ELT (the cited works on annular transistors are at hand by title only: "A 2D model for radiation-hard CMOS annular transistors", Lopez et al. 2009; "Comparative analysis and parameter extraction automation of annular MOSFETs", Flores-Nigaglioni et al. 2015; nothing is taken from their text), with each side's equivalent radii.  Derivation: side i of the inner octagon and the wedge it spans from the centre are taken as a sector of a circular annulus whose radii are the side's inner and outer apothems a1_i, a2_i (the distances from the centre to the side's line; a2_i = a1_i + L, or + ld on the 45-degree sides) and whose angle measure is t_i = (side length)/a1_i.  Holding the equipotentials on the octagon's shape, a strip between apothems u and u + du of that wedge has width t_i u, so its resistance is du/(t_i u) and the wedge's conductance t_i/ln(a2_i/a1_i).  For a regular n-gon with apothems a1, a2 the sum is 2n tan(pi/n)/ln(a2/a1), and it tends to the circular annulus 2 pi/ln(r2/r1) as n grows (tested). |
| - 8 d8 (a1/a2) | the correction for the drawn shape: holding the equipotentials on the octagon overstates the conductance at its eight 135-degree corners (in a thin ring the sum gives the mean perimeter over L, as Magic does).  d8 is the project's own least-squares fit to `elt/laplace.py` over the annular rings of `fit.txt` (`fit.md`).  The excess falls as the ring thickens; scaling it by a1/a2 (the straight sides' apothems) was chosen by reading the solves at din/L from 0.7 to 13, where a single constant left errors of several per cent and this one leaves under 1%. |
| - ka_an (a/L)^pa_an | the exit arm, centred on the octagon's top side (`draw::elt_arm annular`): it covers a stretch of straight source edge, so it costs more than the square's corner arm; fitted as for the square (`fit.md`). |

Stated accuracy against the Laplace solve: 1% over the sweep's range
(din 0.36-2.0 um, L 0.15-0.5 um, din/L 0.72-13.3).

### Least openings and the inverse

`elt::square_din W L a dinmin` and `elt::annular_din W L a dinmin` give
the opening that yields W, on the 0.01 um grid (so that din/2 lies on the
0.005 um drawing grid); each fails loudly when W needs an opening below
dinmin.  The square's least opening is the figure `elt_din_min`, 0.28 um
(one licon and 0.055 um to the gate each side).  The annular ring's is
`elt::annular_din_min`, 0.36 um: the same licon must also keep 0.055 um
from the octagon's 45-degree sides, which a 0.35 um octagon does not
(computed from the figures `elt_din_min`, `elt_licon`, `elt_l`).  Bad
input (not a positive number, din off the grid, an arm wider than L, an
unknown shape) is refused with its reason; nothing is corrected and
carried on.

### Magic's W (`elt::magic_w shape din L a`), which the CDL carries (§5.6)

Read from Magic's extraction (`signoff/extract.tcl`, lvs mode) of
geometries drawn by `elt/sweep_draw.tcl`:

- square: the mean of the inner and outer perimeters less half the arm's
  width, (4 din + 4 (din + 2L) - a)/2.  It equals Magic's w for every
  square sweep geometry and for gad_inv_x1 (1.725 um at din 0.30,
  L 0.15, a 0.15).
- annular: the mean of the drawn octagons' perimeters, 45-degree sides at
  their true length.  Without an arm it is within 0.3% of Magic's w (Magic
  rounds the 45-degree edges on its 0.005 um grid).  With the arm centred
  on the top side, Magic's w was the same as without the arm for some
  rings and up to 0.13 um (2.6%) higher for others (extractions of extra
  geometries drawn by elt/sweep_draw.tcl, run outside the sweep and not
  kept: din 1.0, L 0.25 gave 4.14 um without the arm and 4.24 um with it;
  din 0.36, L 0.15 gave 1.69 um both ways).  Magic's
  rule for that case was not worked out; `magic_w` leaves the arm out,
  and tests/test_elt.tcl holds it to 3% of Magic on the sweep's annular
  rows with an arm.  No cell draws an annular ring.

gad_inv_x1 (§5.6): its script asks `elt::square_din` for the ring that
gives its W (`gad_inv_x1::elt_w`, 1.53 um, the field-solve form), which
is din 0.30 um (the figure `elt_din_x1`); its CDL carries Magic's W of
that ring, `elt::magic_w square 0.30 0.15 0.15` = 1.725 um.  Tests:
tests/test_cells.tcl "ELT (§5.6): the CDL's nfet W is elt::magic_w of
the drawn ring" (CDL against `magic_w` of the din and arm measured on the
layout) and "elt::magic_w of the drawn ring equals Magic's extracted W";
LVS (netgen against the CDL) compares the extracted W with the CDL's as
well.  The devices and the drawn ring are unchanged (KLayout LayoutDiff
of the GDS before and after: identical).

## The sweep (§5.3)

`elt/sweep.txt` lists 16 geometries: 9 square (inner 0.28-2.0 um) and 7
annular (inner 0.36-2.0 um), L 0.15, 0.18, 0.25 and 0.5 um, with and
without a 0.15 um arm.  None is one of the fit's geometries.  Each is
painted by `elt/sweep_draw.tcl` with the cells' procedures
(`draw::elt_square`, `draw::elt_annular`, `draw::elt_arm`, contacts as
gad_inv_x1 has them, a p+ tap ring because Magic's LU.2 asks for one),
written to GDS, extracted by Magic (`signoff/extract.tcl`), solved by
`build/eltenv/bin/python elt/laplace.py`, checked by Magic drc(full) and
the kit's KLayout deck, and computed by the procedure.
`elt/sweep_report.tcl` writes `sweep.md`: the run, the table, every miss
beyond 3% and each geometry's DRC counts.

tests/test_elt.tcl reruns the whole sweep (`make -j2 sweep` from an empty
build/sweep), compares every figure of every row with the committed
`sweep.md` within 1%, prints every miss beyond 3%, and checks that each
miss stands on UNMET.md in a row whose item column holds
`ELT sweep miss <name> <comparison>` (for example
`ELT sweep miss sq_d030_l015_a015 proc/magic`) and whose section column
cites §5.3; a row naming a miss that is no longer one fails too.

## Results (elt/sweep.md: `make -j2 sweep` at commit 788181c; elt/fit.md: `make -j2 elt-fit` at commit 788181c)

The constants (`fit.md`, 28 geometries, none of them in the sweep):
Kc = 0.5586 (9 square rings without an arm, din/L 1.60 to 10.67; least
0.5581, greatest 0.5588), d8 = 0.0922 (10 annular rings without an arm),
square arm 0.0220 (a/L)^3.14, annular arm 0.1498 (a/L)^2.30.  On the fit's
own geometries the forms lie within 0.05% of the solve from din/L 1.6 up
and within 0.7% at din/L 0.8.

The sweep (16 geometries, `sweep.md`):

- procedure against the Laplace solve: every geometry within 0.6% but
  one, sq_d028_l050_a000 (din/L 0.56) at +1.85%; no miss beyond 3%.
- procedure against Magic: 15 of the 16 miss beyond 3%, all of them
  below Magic (every square ring, from -3.1% at din 2.0, L 0.15 to -28.3%
  at din 0.28, L 0.5; every annular ring but an_d200_l015_a015, which is
  -2.5%).  Magic's W is the ring's mean perimeter, which counts each
  square corner as a whole square (Kc = 1 against the solve's 0.5586).
  These misses are the result that Gaddra specification §5.6 answers: the
  CDL carries Magic's W.  Each stands on UNMET.md.
- DRC (written beside each geometry, not waived): Magic drc(full) shows
  poly.11 ("No bends in transistors") on every ring, 8 per ring without an
  arm and 10-12 with one, and x.2 ("Only 90 degree angles permitted on
  poly") on every annular ring, 12-28 per ring; nothing else.  The kit's
  KLayout deck (sky130A_mr.drc with the front-end, back-end and
  off-grid/angle groups) gave no error on any sweep geometry, annular
  rings included: its poly angle check (`poly.with_angle(0 .. 90)`, "x.2")
  gave no item on the octagons' 135-degree corners.  (The project's facts
  file says 45-degree rings fail x.2 in the KLayout deck too; these
  octagons did not.)

Time: `make -j2 sweep` from an empty build/sweep took 64 s on this
machine (16 geometries: Magic drawing, extraction and DRC, the Laplace
solve, and the KLayout deck, which is the longest step at 4-10 s each);
tests/test_elt.tcl's rerun takes the same.

What was run and what was not: the sweep and the fit were run as named
above; Magic's extraction of annular rings with and without an arm was
also run on extra geometries, outside the sweep, to find `magic_w`'s
form (their outputs were not kept).  No
electrical simulation of any sweep geometry was run: W here is geometry
only.  Total-dose behaviour was not simulated; no radiation or silicon
results are claimed.
