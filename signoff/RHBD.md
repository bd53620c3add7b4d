# Radiation-hardening geometry check (RH.1-RH.4)

The Gaddra specification §5.5 states four geometry rules that make the
library's nMOS devices radiation-tolerant by layout.  `signoff/rhbd.py` (KLayout
Python, the `klayout.db` module of `$PYTHON_EXE`) checks them on a GDS file.

    make CELL=gad_inv_x1 rhbd   # one cell: build/<cell>/<cell>.gds
    make signoff-rhbd           # every cell, the abutment array, the routed block
    $PYTHON_EXE signoff/rhbd.py NAME LAYOUT.gds REPORT   # any GDS with one top cell

`make signoff-rhbd` runs it on build/<cell>/<cell>.gds for every cell, on
build/drc/abut/abut.tiled.gds (the abutment array of signoff/signoff.mk, rows
mirrored about the VGND and VVDD rails, tiled from the cells' own GDS) and on
build/block/gad_block.gds (the routed block's merged GDS from block/block.mk).
`make signoff` includes it.  Each run keeps one line
`rhbd<TAB>name<TAB>pass|fail<TAB>reason` in build/rhbd/<name>/verdict.txt and
writes build/rhbd/<name>/report.txt: the counts of what was checked and one
line per violation, `RH.n<TAB>x, y um<TAB>(box)<TAB>message`, with the
location in microns in the checked layout's coordinates.  The script exits 0
on pass, 1 on fail, 2 when it cannot run: no klayout module, a missing,
empty or unreadable GDS, not exactly one top cell, no diffusion and no tap
drawn, tech/figures.tcl not readable, or an internal error.  A run that cannot
decide leaves no verdict file and fails make (the keep_verdict pattern of
signoff/signoff.mk).

Not checked yet: slices and the macro (§5.5 names them; none is drawn).  Each
is checked by the same script when its GDS exists.

Total-dose behaviour was not simulated.  No radiation or silicon results are
claimed: the rules are geometry, and the check says only whether the layout
follows them.

## Layers and definitions

The GDS layers are the kit's (`$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp`):
nwell 64/20, diff 65/20, tap 65/44, poly 66/20, licon 66/44, li1 67/20, mcon
67/44, met1 68/20, via 68/44, met2 69/20, and so on to met5 72/20; psdm 94/20,
nsdm 93/44; label and pin texts on datatypes 5 and 16.  The layout is flattened
and each layer merged.

- **n-diffusion**: diff not covered by psdm.  A diffusion with no implant at
  all is taken as n (the stricter choice: it is checked as an nMOS would be);
  diff under both implants is a DRC error and is taken as p.
- **nMOS gate region**: one merged polygon of poly over n-diffusion outside the
  n-well.  Every such gate is checked as an nfet_01v8 gate, whatever marker
  layers (lvtn, hvi) it carries; the library draws none of those.
- **island**: one merged n-diffusion polygon outside the n-well with a gate on it.
- **terminal**: one merged polygon of an island minus poly (the ELT's outer
  source and inner drain are two terminals).
- **p+ tap, guard ring**: tap covered by psdm, merged.  A guard ring is a p+
  tap polygon with a hole; every hole of a p+ tap polygon counts as a guard
  ring's hole (in an array or the block the rings of neighbouring cells and
  the gad_gr tap blocks merge into one polygon with one hole per logic cell).
- **VGND**: the li1, met1, ... met5 shapes reached, through mcon, via, via2,
  via3 and via4 (a cut must overlap both shapes), from a text `VGND` on a
  li1..met5 label (datatype 5), pin (16) or drawing (20) layer.  Tap and
  diffusion do not count as wires: a licon whose li1 reaches VGND only
  through the tap is not contacted to VGND.  In a lone cell the text is the
  cell's VGND port on the met1 rail.  In the abutment array and the block
  every placed cell brings its own VGND text, so the check finds each ring's
  path to its cell's VGND rail; that the rails of the block reach the block's
  VGND pin is the block LVS's concern (block/block.mk), not this check's.
- **pitch figures**: `gr_width`, `gr_pitch`, `gr_top_pitch` and `site_width`
  are read from tech/figures.tcl through tclsh (`gad::F`), not copied.

## The rules as checked, and why each exists

The reasons below follow the reference paper, "Design Flow Methodology for
Radiation Hardened by Design CMOS Enclosed-Layout-Transistor-Based
Standard-Cell Library" (Vaz, Both, Vidor et al., 2018).  Only its abstract
and reference list were at hand; its body was not read.  The abstract
describes a flow "employing enclosed-layout transistors (ELTs) and guard
rings"; the physical reasons are those that the titles in its reference list
name (listed at each rule).  Those works were not read either: the paragraphs
state the reasons as the field gives them, and nothing here was measured or
simulated.

### RH.1 every nMOS gate is a closed ring

Checked: (a) every gate region has a hole (it is a closed ring); (b) the
island's boundary is cut into the stretches that lie under the gate region
(joined end to end, corners included); a stretch whose two ends touch two
different terminals is a violation.  The ELT's exit arm carries the gate
across the outer source to its pad, so the gate does reach the diffusion's
outer boundary there, but both ends of that stretch touch the source: no
path from source to drain runs along it, and it passes.  A rectangular
nfet's gate has two such stretches, each from source to drain, and fails both
(a) and (b).  A stretch that is a whole closed boundary under the gate (no
ends) joins no two terminals and is not an RH.1 violation; a ring gate whose
hole holds no diffusion is caught by RH.2.

Why: in a two-edge (rectangular) nMOS the gate crosses the diffusion, so along
two of its edges the channel runs beside the field (shallow-trench) oxide.
Ionizing dose leaves positive charge trapped in that thick oxide; at the
diffusion edge under the gate it can invert the p-type body and open a
parasitic channel from source to drain beside the real one, which the gate
does not turn off, so the off-state leakage rises with dose.  An enclosed gate
keeps every stretch of field-oxide edge under the gate away from a
source-to-drain path.  Titles in the paper's reference list on this: Anelli
et al. (1999) "Radiation tolerant VLSI circuits in standard deep submicron
CMOS technologies for the LHC experiments: practical design aspects"; Chen and
Gingrich (2005) "Study of N-channel MOSFETs with an enclosed-gate layout in a
0.18 μm CMOS technology"; McLain et al. (2009) "Reliability of high
performance standard two-edge and radiation hardened by design enclosed
geometry transistors"; Snoeys et al. (2002) "A new NMOS layout structure for
radiation tolerance".  Rectangular nfets are allowed only in the §12 test
structures; none is drawn, so nothing is exempt.

### RH.2 the inner terminal lies wholly inside its ring; nested rings enclose each other

Checked on every ring gate (a gate region with a hole), for each hole: the
hole holds diffusion of the island (the inner terminal); every terminal that
overlaps the hole lies wholly inside it; every other gate region of the island
that overlaps the hole lies wholly inside it (a series stack drawn as
concentric rings).  On flat geometry the last two follow from the first
together with RH.1 (a terminal or a gate cannot cross a closed gate ring), and
they stay in the check as its statement of the rule; the case that fails
RH.2 alone is a ring whose hole holds no diffusion.

Why: the ring protects the device only if the terminal it encloses cannot
reach the field-oxide edge: an inner terminal that leaves its ring, or a
ring in a stack that is not inside the one around it, brings back a path
along field oxide between two terminals at different potentials.  The
reference list's "A new total-dose-induced parasitic effect in
enclosed-geometry transistors" (Nowlin et al., 2005) is the title on the
parasitic paths that remain in enclosed geometries.

### RH.3 each nMOS island is inside a closed, densely contacted p+ ring

Checked: every island lies in the hole of a p+ tap polygon; for the sides of
each such hole (every edge of its outline, which must be horizontal or
vertical), the ring's strip along the side is the band `gr_width` deep
outward from the edge, the corner squares included.  The contacts of a side
are the licons on that ring polygon, wholly covered by VGND li1, whose centres
lie in the band.  A side fails when it has no such contact, when two
neighbouring contacts (centre to centre) are farther apart than the side's
pitch, or when the first or last contact is farther than the pitch from the
corner of the hole at that end (the corners count as neighbours: a strip with
one contact in its middle would otherwise pass).  The pitch of each side is
the §3.4 figure for it in tech/figures.tcl: `gr_pitch` for the left and right
strips, `site_width` for the strip under the VGND rail ("the bottom strip uses
the site pitch so that mirrored rows share its contacts") and `gr_top_pitch`
for the top strip (the greatest gap that the top strip's contacts may have:
a 5-site cell's top strip cannot be divided at `gr_pitch` on the 0.005 um
grid).  A horizontal strip is taken as the rail strip when its centre line
lies wholly under met1 of VGND, so in a row mirrored about the x axis the rail
strip is the upper one; every other horizontal strip is a top strip.  The
report lists each checked side with its number of contacts, its greatest gap
and its pitch.  Gaps are compared in
database units (0.001 um), so one 0.005 um grid step over the pitch fails.

Why: trapped charge in the field oxide between two n+ regions at different
potentials (an nMOS drain and a neighbour's source, or the n-well) can invert
the substrate under it and form a field transistor that leaks between
devices; the heavily doped p+ ring cuts every such path around the nMOS
island.  Its contacts hold the substrate at VGND close to every point of the
ring: the substrate resistance to the nearest contact stays small, so current
injected into the substrate (by a particle strike, or by a forward-biased
junction) raises the local substrate potential too little to forward-bias an
nMOS source junction and trigger the p-n-p-n latch-up path between the
n-well and the substrate, and the ring collects charge that a strike deposits
near the device.  A ring that is cut, or not tied to VGND through licon and
li1, does neither.  The contact pitch is the §3.4 figure.  Title in the
reference list: Anelli et al. (1999), as above.

### RH.4 no n-well and no p-diffusion inside a guard ring's hole

Checked: no n-well and no p-diffusion (diff covered by psdm) overlaps a hole of
any p+ tap polygon.

Why: the hole is the protected area of the nMOS devices.  An n-well there is
an n region at VDD beside their n+ terminals with no p+ tap between them, so
the field-oxide leakage path that the ring exists to cut lies inside it, and
with a p+ diffusion it forms a p-n-p-n latch-up structure within the ring.  A
p+ diffusion inside the hole belongs to a pMOS, which needs that n-well, or is
a p+ region that is not part of the ring and not tied by it.

## Decisions, for the reader to judge

- The RH.1 text of §5.5 ("no edge of the gate region lies on the outer
  boundary of its diffusion") would fail the ELT's exit arm, which every cell
  has; the check implements the physical criterion stated in the issue
  (a boundary stretch under the gate joining two different terminals).
- Two terminals of the same net (for example a source cut in two by two exit
  arms) count as different terminals: the check does not trace nets through
  li1 for RH.1.
- The band depth (`gr_width`) and the corner rule of RH.3 are this check's
  reading of "along each side"; a contact in the corner square counts for
  both sides that meet there.
- Only holes that hold an nMOS island get the RH.3 contact check; RH.4 looks
  into every hole.

## Run time

On this machine (8 cores shared), at commit 055f18b in a fresh copy of the
tracked files: `make -j2 block-merge` (floorplan, placement, routing and
merge of the 224-instance block) took 4.9 s wall, and
`make build/rhbd/gad_block/verdict.txt` (this check on the merged block)
0.7 s; `make --shuffle=reverse -j2 signoff-rhbd` from an empty build/ (both
cells, the abutment array, the block and the four checks) took 5.9 s.

## Tests

tests/test_rhbd.tcl (`tclsh tests/run.tcl tests/test_rhbd.tcl`, 36 cases):

- the real layouts: gad_inv_x1 passes with each ring side's greatest gap
  equal to its pitch figure; gad_gr passes; `make signoff-rhbd` passes on both
  cells, the abutment array (10 rings, 40 sides) and the routed block;
- planted faults, each a patch applied to a copy in which only gad_inv_x1's
  GDS is built, each failing on its rule alone: rh1_rect_nfet (RH.1),
  f3_elt_ring_opened (F3, RH.1: the gate is no longer a closed ring),
  rh3_strip_gap, rh3_contact_removed, rh3_side_pitch_over and
  rh3_rail_pitch_over (contacts one 0.005 um grid step past `gr_pitch` and
  `site_width`, figures unchanged), rh3_li1_to_met2 (RH.3), rh4_nwell_in_ring
  and rh4_pdiff_in_ring (RH.4); the rh*.patch files apply with fuzz 0 and no
  offset;
- hand-made layouts from tests/cases/rhbd/gen_case.py (written to
  build/test_rhbd/): a ring gate whose hole holds no diffusion (RH.2 alone),
  nested ring gates (pass), one contact left out low and high on the same
  strip (found at each place), the first and the last side contact at and
  one grid step past `gr_pitch` from the corner, the rail strip and the top
  strip at and one grid step past `site_width` and `gr_top_pitch`, a top
  strip at the site pitch (fails), no VGND text (fails on every side);
- cannot run (exit 2, reason asserted): a missing, an empty, a text and a
  truncated GDS, a GDS with no diffusion or tap, unreadable figures; and
  `make CELL=gad_inv_x1 rhbd` on an empty GDS fails and keeps no verdict.
