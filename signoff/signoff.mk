# DRC sign-off (Gaddra specification §9.1) and the XOR against the kit
# (§9.5).  Included by the top Makefile (CELLS, CELL, B, MAGIC, TCLSH,
# PYTHON_EXE, PDK_ROOT).
#
#   make CELL=<cell> drc   Magic drc(full) and the kit's KLayout deck on the
#                          cell placed between two gad_gr, and the verdict
#   make CELL=<cell> xor   the cell's XOR against every kit cell
#   make signoff-drc       every cell in context, the abutment array (every
#                          cell beside each, in N, FN, FS and S, §2.5) and
#                          every cell's XOR; build/drc/signoff-drc.txt
#
# Every step is a file; each check keeps one machine-readable verdict line
# ("<check><TAB><name><TAB>pass|fail<TAB>reason") in a verdict.txt file,
# pass or fail, and a gate (drc, xor, signoff-drc) fails unless each of
# its lines says pass.  Layout of build/drc/<name>/ (name = ctx_<cell> or
# abut): <name>.mag/.gds/.inst (signoff/arrays.tcl), magic.txt (Magic's
# per-rule counts and every error box), rings.txt (the nfet gate regions
# and ELT rings of <name>.gds, signoff/drc_rings.py), klayout.lyrdb (+ .log)
# and klayout.txt (the deck's report and its per-rule counts), verdict.txt.
# build/drc/signoff-drc.txt holds the gate's output: every verdict line and
# the statement of §1.3.

.PHONY: signoff-drc xor
DRC_DIR      := $(B)/drc
XOR_DIR      := $(B)/xor
KIT_GDS      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
# the verdict's expected poly.11 counts: the committed file only.  `override`
# and `:=`, so that neither the environment (DRC_EXPECTED=... make, make -e)
# nor the command line (make DRC_EXPECTED=...) can point the verdict at
# another file (tests/test_drc.tcl tries both)
override DRC_EXPECTED := signoff/drc_expected.txt
# threads of each KLayout deck run (the project shares the machine: 1 by
# default, so that make -j2 stays on two cores)
GAD_DRC_THREADS ?= 1
export GAD_DRC_THREADS
DRC_ARRAYS   := $(foreach c,$(CELLS),ctx_$(c)) abut
DRC_CELL_MAGS = $(foreach c,$(CELLS),$(B)/$(c)/$(c).mag)

# keep_verdict OUT CMD -- run CMD (a check that prints one verdict line
# and exits 0 on pass, 1 on fail, 2 when it cannot run) and keep its
# line in OUT when it decided (pass or fail); a check that could not
# decide, or printed anything but one line, fails the recipe and leaves
# no OUT.
keep_verdict = rc=0; $(2) > $(1).tmp || rc=$$?; cat $(1).tmp; \
  if [ $$rc -gt 1 ] || [ "$$(wc -l < $(1).tmp)" -ne 1 ]; then \
    echo "$(1): the check could not decide (exit $$rc)"; rm -f $(1).tmp; exit 1; fi; \
  mv $(1).tmp $(1)

# ------------------------------------------------------------ layouts
# ctx_<cell>: the cell between two gad_gr
define DRC_CTX_RULES
$(DRC_DIR)/ctx_$(1)/ctx_$(1).gds: $(B)/$(1)/$(1).mag $(B)/gad_gr/gad_gr.mag signoff/arrays.tcl tech/figures.tcl
	@mkdir -p $$(@D)
	GAD_ARRAY=context GAD_CELL=$(1) GAD_LIB=$(B) GAD_OUT=$$(@D) $(MAGIC) signoff/arrays.tcl > $$(@D)/arrays.log 2>&1 \
	  || { tail -20 $$(@D)/arrays.log; exit 1; }
$(DRC_DIR)/ctx_$(1)/ctx_$(1).mag $(DRC_DIR)/ctx_$(1)/ctx_$(1).inst: $(DRC_DIR)/ctx_$(1)/ctx_$(1).gds
endef
$(foreach c,$(CELLS),$(eval $(call DRC_CTX_RULES,$(c))))

# abut: every cell beside itself and every other cell, in each of N, FN,
# FS and S, in both left-right orders, with mirrored rows
$(DRC_DIR)/abut/abut.gds: $(DRC_CELL_MAGS) signoff/arrays.tcl tech/figures.tcl
	@mkdir -p $(@D)
	GAD_ARRAY=abut GAD_CELLS="$(CELLS)" GAD_LIB=$(B) GAD_OUT=$(@D) $(MAGIC) signoff/arrays.tcl > $(@D)/arrays.log 2>&1 \
	  || { tail -20 $(@D)/arrays.log; exit 1; }
$(DRC_DIR)/abut/abut.mag $(DRC_DIR)/abut/abut.inst: $(DRC_DIR)/abut/abut.gds

# ------------------------------------------------------------ checks
# magic.txt, klayout.lyrdb and verdict.txt of one layout
define DRC_CHECK_RULES
$(DRC_DIR)/$(1)/magic.txt: $(DRC_DIR)/$(1)/$(1).gds signoff/drc_magic.tcl
	GAD_LAYOUT=$(DRC_DIR)/$(1)/$(1).mag GAD_PATH="$(foreach c,$(CELLS),$(B)/$(c))" GAD_REPORT=$$@ \
	  $(MAGIC) signoff/drc_magic.tcl > $(DRC_DIR)/$(1)/magic.log 2>&1 \
	  || { tail -20 $(DRC_DIR)/$(1)/magic.log; exit 1; }
	@test -s $$@
# the KLayout deck reads the array tiled from the cells' own GDS (see signoff/tile_gds.py)
$(DRC_DIR)/$(1)/$(1).tiled.gds: $(DRC_DIR)/$(1)/$(1).inst signoff/tile_gds.py $(foreach c,$(CELLS),$(B)/$(c)/$(c).gds)
	$(PYTHON_EXE) signoff/tile_gds.py $(DRC_DIR)/$(1)/$(1).inst $(B) $(1) $$@ > $(DRC_DIR)/$(1)/tile.log 2>&1 \
	  || { cat $(DRC_DIR)/$(1)/tile.log; exit 1; }
$(DRC_DIR)/$(1)/klayout.lyrdb: $(DRC_DIR)/$(1)/$(1).tiled.gds signoff/drc_klayout.tcl
	$(TCLSH) signoff/drc_klayout.tcl $(DRC_DIR)/$(1)/$(1).tiled.gds $(1) $$@ > $(DRC_DIR)/$(1)/klayout.txt \
	  || { cat $(DRC_DIR)/$(1)/klayout.txt; rm -f $$@; exit 1; }
# where the ELT rings are, from the GDS that Magic wrote of the layout it checked
$(DRC_DIR)/$(1)/rings.txt: $(DRC_DIR)/$(1)/$(1).gds signoff/drc_rings.py
	$(PYTHON_EXE) signoff/drc_rings.py $$< $(1) $$@ > $(DRC_DIR)/$(1)/rings.log 2>&1 \
	  || { cat $(DRC_DIR)/$(1)/rings.log; rm -f $$@; exit 1; }
$(DRC_DIR)/$(1)/verdict.txt: $(DRC_DIR)/$(1)/magic.txt $(DRC_DIR)/$(1)/klayout.lyrdb $(DRC_DIR)/$(1)/$(1).inst \
    $(DRC_DIR)/$(1)/rings.txt $(DRC_EXPECTED) signoff/drc_verdict.tcl signoff/drc_klayout.tcl
	@$$(call keep_verdict,$$@,$(TCLSH) signoff/drc_verdict.tcl $(1) $(DRC_DIR)/$(1)/magic.txt $(DRC_DIR)/$(1)/klayout.lyrdb \
	  $(DRC_DIR)/$(1)/$(1).inst $(DRC_DIR)/$(1)/rings.txt $(DRC_EXPECTED))
endef
$(foreach a,$(DRC_ARRAYS),$(eval $(call DRC_CHECK_RULES,$(a))))

# XOR of one cell against the kit's cells
define XOR_RULES
$(XOR_DIR)/$(1)/verdict.txt: $(B)/$(1)/$(1).gds signoff/xor.py
	@mkdir -p $$(@D)
	@$$(call keep_verdict,$$@,$(PYTHON_EXE) signoff/xor.py $(1) $(B)/$(1)/$(1).gds $(KIT_GDS) $(XOR_DIR)/$(1)/xor.txt)
endef
$(foreach c,$(CELLS),$(eval $(call XOR_RULES,$(c))))

# ------------------------------------------------------------ gates
DRC_VERDICTS := $(foreach a,$(DRC_ARRAYS),$(DRC_DIR)/$(a)/verdict.txt) \
                $(foreach c,$(CELLS),$(XOR_DIR)/$(c)/verdict.txt)

drc: $(DRC_DIR)/ctx_$(CELL)/verdict.txt
	@$(TCLSH) signoff/drc_verdict.tcl -gate $^

xor: $(XOR_DIR)/$(CELL)/verdict.txt
	@$(TCLSH) signoff/drc_verdict.tcl -gate $^

# the gate's output, kept whether it passes (exit 0) or fails (exit 1)
$(DRC_DIR)/signoff-drc.txt: $(DRC_VERDICTS) signoff/drc_verdict.tcl
	rc=0; $(TCLSH) signoff/drc_verdict.tcl -gate $(DRC_VERDICTS) > $@.tmp || rc=$$?; \
	  if [ $$rc -gt 1 ]; then cat $@.tmp; rm -f $@.tmp; exit 1; fi; mv $@.tmp $@

signoff-drc: $(DRC_DIR)/signoff-drc.txt
	@$(TCLSH) signoff/drc_verdict.tcl -gate $(DRC_VERDICTS)
