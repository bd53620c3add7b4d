# Simulation, characterization, Liberty and Verilog views (Gaddra
# specification §6, §7, §9.3, §9.4).  Included by the top Makefile.
#   make CELL=x sim     §9.3: ngspice on build/x/x.pex.spice at tt and ss,
#                       every input vector against lib/gaddra.v (Icarus);
#                       a tap cell gets its DC test instead
#   make CELL=x lib     §7: characterize x at tt and ss and write a Liberty
#                       holding x alone: build/char/x/x__<corner>.lib
#   make signoff-char   every cell: sim; the library's Liberty regenerated
#                       and each committed figure within 1% or 0.5 ps of it
#                       (§9.4); each committed Liberty read by sta, openroad
#                       and yosys without a warning, with report_power in sta
#                       (§9.6); lib/gaddra.v equal to the model written from
#                       the committed tt Liberty (§7.6); the independent
#                       bench against the committed Liberty (§7.7, §9.4)
#                       and char/corners.tcl against §6
#   make lib-update     regenerate the committed lib/gaddra__*.lib and
#                       lib/gaddra.v from the layout (then run
#                       `tclsh char/d4_patches.tcl` to remake the test bugs)
# Corners and Liberty names: char/corners.tcl.  Work under build/char/.
.PHONY: sim lib signoff-char lib-update

CHAR_CORNERS := $(shell $(TCLSH) char/corners.tcl release)
CB           := $(B)/char
CHAR_COMMON  := char/common.tcl char/corners.tcl char/cells.tcl
CHAR_LIB     = $(shell $(TCLSH) char/corners.tcl $(1) liberty)
$(foreach k,$(CHAR_CORNERS),$(eval LIBNAME_$(k) := $(call CHAR_LIB,$(k))))
ifeq ($(strip $(CHAR_CORNERS)),)
$(error char/corners.tcl gave no release corner)
endif
CHAR_STEM    = $(patsubst gaddra__%.lib,%,$(LIBNAME_$(1)))

# ---- per corner: the input-waveform shape, from gad_inv_x1's own edge
define CHAR_SHAPE
$(CB)/shape_$(1).data: $(B)/gad_inv_x1/gad_inv_x1.pex.spice cells/gad_inv_x1/gad_inv_x1.cdl char/characterize.tcl $(CHAR_COMMON)
	@mkdir -p $(CB)
	$(TCLSH) char/characterize.tcl shape $(1) $$@
endef
$(foreach k,$(CHAR_CORNERS),$(eval $(call CHAR_SHAPE,$(k))))

# ---- per logic cell and corner: the ngspice runs of the characterization,
# one per part (the operating points "leak", then one per input pin and
# input transition, `characterize.tcl parts CELL`), each one thread, side
# by side as far as make's -j allows; characterize.tcl -parts then reads
# them (checking each was run on this very deck and netlist).  The runs are
# independent, so the result does not depend on their order.
CHAR_PARTS = $(shell $(TCLSH) char/characterize.tcl parts $(1))
define CHAR_PART
$(CB)/$(1)/work_$(2)/sweep_$(2)_$(3).res: $(B)/$(1)/$(1).pex.spice $(B)/$(1)/$(1).gds $(CB)/shape_$(2).data \
		cells/$(1)/$(1).cdl char/characterize.tcl $(CHAR_COMMON)
	@mkdir -p $(CB)/$(1)
	$(TCLSH) char/characterize.tcl part $(1) $(2) $(CB)/$(1) $(CB)/shape_$(2).data $(3)
endef
$(foreach c,$(LOGIC_CELLS),$(foreach k,$(CHAR_CORNERS),$(foreach p,$(call CHAR_PARTS,$(c)),$(eval $(call CHAR_PART,$(c),$(k),$(p))))))
define CHAR_LOGIC_DATA
$(CB)/$(1)/$(2).data: $(foreach p,$(call CHAR_PARTS,$(1)),$(CB)/$(1)/work_$(2)/sweep_$(2)_$(p).res) \
		$(B)/$(1)/$(1).pex.spice $(B)/$(1)/$(1).gds $(CB)/shape_$(2).data cells/$(1)/$(1).cdl char/characterize.tcl $(CHAR_COMMON)
	$(TCLSH) char/characterize.tcl $(1) $(2) $(CB)/$(1) $(CB)/shape_$(2).data -parts
endef
$(foreach c,$(LOGIC_CELLS),$(foreach k,$(CHAR_CORNERS),$(eval $(call CHAR_LOGIC_DATA,$(c),$(k)))))
define CHAR_TAP_DATA
$(CB)/$(1)/$(2).data: $(B)/$(1)/$(1).pex.spice $(B)/$(1)/$(1).gds $(CB)/shape_$(2).data \
		cells/$(1)/$(1).cdl char/characterize.tcl $(CHAR_COMMON)
	@mkdir -p $(CB)/$(1)
	$(TCLSH) char/characterize.tcl $(1) $(2) $(CB)/$(1) $(CB)/shape_$(2).data
endef
$(foreach c,$(filter-out $(LOGIC_CELLS),$(CELLS)),$(foreach k,$(CHAR_CORNERS),$(eval $(call CHAR_TAP_DATA,$(c),$(k)))))

# ---- per cell and corner: §9.3 results, bench run
define CHAR_CELL_CORNER
$(CB)/$(1)/sim/sim_$(2).res: $(B)/$(1)/$(1).pex.spice cells/$(1)/$(1).cdl lib/gaddra.v char/sim.tcl $(CHAR_COMMON)
	@mkdir -p $(CB)/$(1)/sim
	$(TCLSH) char/sim.tcl $(1) $(2) $(CB)/$(1)/sim > $(CB)/$(1)/sim/sim_$(2).out \
	  || { cat $(CB)/$(1)/sim/sim_$(2).out; exit 1; }
$(CB)/indep/$(1)_$(2).res: $(B)/$(1)/$(1).pex.spice char/indep/$(1).sp $(B)/gad_inv_x1/gad_inv_x1.pex.spice \
		char/indep/run.tcl char/indep/points.tcl char/indep/corners.txt
	@mkdir -p $(CB)/indep
	$(TCLSH) char/indep/run.tcl $(1) $(2) $(CB)/indep > $(CB)/indep/$(1)_$(2).out \
	  || { cat $(CB)/indep/$(1)_$(2).out; exit 1; }
$(CB)/$(1)/$(1)__$(call CHAR_STEM,$(2)).lib: $(CB)/$(1)/$(2).data char/liberty.tcl
	$(TCLSH) char/liberty.tcl $(2) $$@ $$<
endef
$(foreach c,$(CELLS),$(foreach k,$(CHAR_CORNERS),$(eval $(call CHAR_CELL_CORNER,$(c),$(k)))))

# ---- per cell: the §9.3 verdict and the independent bench's verdict
define CHAR_CELL
$(CB)/$(1)/sim.txt: $(foreach k,$(CHAR_CORNERS),$(CB)/$(1)/sim/sim_$(k).res) char/sim_judge.tcl
	$(TCLSH) char/sim_judge.tcl $(1) $(foreach k,$(CHAR_CORNERS),$(CB)/$(1)/sim/sim_$(k).res) > $$@.tmp \
	  || { cat $$@.tmp; rm -f $$@.tmp; exit 1; }
	@mv $$@.tmp $$@; cat $$@
$(CB)/indep/$(1).txt: $(foreach k,$(CHAR_CORNERS),lib/$(LIBNAME_$(k)) $(CB)/indep/$(1)_$(k).res) \
		char/indep/compare.tcl char/indep/points.tcl char/indep/read_liberty.py $(B)/pyenv/requirements.txt
	$(TCLSH) char/indep/compare.tcl $(1) $(foreach k,$(CHAR_CORNERS),lib/$(LIBNAME_$(k)) $(CB)/indep/$(1)_$(k).res) > $$@.tmp \
	  || { cat $$@.tmp; rm -f $$@.tmp; exit 1; }
	@mv $$@.tmp $$@; head -1 $$@
endef
$(foreach c,$(CELLS),$(eval $(call CHAR_CELL,$(c))))

# ---- the independent bench's Liberty reader: build/pyenv, the packages
# pinned in char/indep/requirements.txt (signoff/setup.sh pyenv); part of
# `make setup`, and made before any bench verdict, whatever order make
# runs the steps in
$(B)/pyenv/requirements.txt: char/indep/requirements.txt
	bash signoff/setup.sh pyenv
setup: $(B)/pyenv/requirements.txt

# ---- the independent Laplace solve of the ELT channel (elt/laplace.py):
# build/eltenv, the packages pinned in elt/requirements.txt (signoff/setup.sh
# eltenv); part of `make setup`, so that `make test` on a fresh machine has it
$(B)/eltenv/requirements.txt: elt/requirements.txt signoff/setup.sh
	bash signoff/setup.sh eltenv
setup: $(B)/eltenv/requirements.txt

# ---- the library: regenerated Liberty per corner, and its checks
define CHAR_CORNER
$(CB)/lib/$(LIBNAME_$(1)): $(foreach c,$(CELLS),$(CB)/$(c)/$(1).data) char/liberty.tcl
	@mkdir -p $(CB)/lib
	$(TCLSH) char/liberty.tcl $(1) $$@ $(foreach c,$(CELLS),$(CB)/$(c)/$(1).data)
$(CB)/libcheck_$(1).txt: lib/$(LIBNAME_$(1)) $(CB)/lib/$(LIBNAME_$(1)) char/libcheck.tcl char/libparse.tcl
	$(TCLSH) char/libcheck.tcl lib/$(LIBNAME_$(1)) $(CB)/lib/$(LIBNAME_$(1)) > $$@.tmp \
	  || { cat $$@.tmp; rm -f $$@.tmp; exit 1; }
	@mv $$@.tmp $$@; cat $$@
endef
$(foreach k,$(CHAR_CORNERS),$(eval $(call CHAR_CORNER,$(k))))

$(CB)/verilog.txt: lib/gaddra.v lib/$(LIBNAME_tt) char/vcheck.tcl char/verilog.tcl char/libparse.tcl $(foreach c,$(CELLS),cells/$(c)/$(c).cdl)
	@mkdir -p $(CB)
	$(TCLSH) char/vcheck.tcl lib/gaddra.v lib/$(LIBNAME_tt) $(CB)/vcheck > $@.tmp \
	  || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@; cat $@

# §9.6: each committed Liberty read by OpenSTA, OpenROAD and Yosys without a
# warning, and report_power in OpenSTA on one instance of every cell
$(CB)/libread.txt: $(foreach k,$(CHAR_CORNERS),lib/$(LIBNAME_$(k))) char/libread.tcl char/cells.tcl
	@mkdir -p $(CB)
	$(TCLSH) char/libread.tcl $(CB)/libread $(foreach k,$(CHAR_CORNERS),lib/$(LIBNAME_$(k))) > $@.tmp \
	  || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@; cat $@

sim: $(CB)/$(CELL)/sim.txt
lib: $(foreach k,$(CHAR_CORNERS),$(CB)/$(CELL)/$(CELL)__$(call CHAR_STEM,$(k)).lib)

# §6: char/corners.tcl against the table written into tests/cases
$(CB)/corners.txt: char/corners.tcl char/corner_check.tcl tests/cases/char_corners_expected.txt
	@mkdir -p $(CB)
	$(TCLSH) char/corner_check.tcl tests/cases/char_corners_expected.txt > $@.tmp \
	  || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@; cat $@

signoff-char: $(CB)/corners.txt $(foreach c,$(CELLS),$(CB)/$(c)/sim.txt $(CB)/indep/$(c).txt) \
		$(foreach k,$(CHAR_CORNERS),$(CB)/libcheck_$(k).txt) $(CB)/verilog.txt $(CB)/libread.txt
	@echo "signoff-char: sim, Liberty check, Liberty read by sta, openroad and yosys, Verilog check and independent bench passed for: $(CELLS)"
	@echo "signoff-char: total-dose behaviour was not simulated; no radiation or silicon results are claimed."

# Regenerate the committed views: the Liberty files of char/corners.tcl's
# release corners, then lib/gaddra.v from the tt one.
lib-update: $(foreach k,$(CHAR_CORNERS),$(CB)/lib/$(LIBNAME_$(k)))
	@test -n "$(LIBNAME_tt)" || { echo "lib-update: no tt Liberty name"; exit 1; }
	$(foreach k,$(CHAR_CORNERS),cp $(CB)/lib/$(LIBNAME_$(k)) lib/$(LIBNAME_$(k));)
	$(TCLSH) char/verilog.tcl lib/$(LIBNAME_tt) lib/gaddra.v

# the comparison with the kit's cells (its kit-cell extraction rule is the
# FO4 bench's too), the FO4 bench beside the kit inverter, and the §5.6
# what-if of the ELT W
include char/kit/kit.mk
include char/fo4/fo4.mk
