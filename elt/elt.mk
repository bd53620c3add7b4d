# The ELT sweep (Gaddra specification §5.3) and the fit of the ELT
# procedure's constants, included by the top Makefile (B, MAGIC, TCLSH,
# COMMON_SRC, PDK_ROOT).
#
#   make sweep             every geometry of elt/sweep.txt, then the report
#                          build/sweep/sweep.md (elt/sweep_report.tcl); the
#                          committed elt/sweep.md is a copy of one whole run
#   make sweep-<NAME>      one sweep geometry's files (NAME from elt/sweep.txt)
#   make elt-fit           every geometry of elt/fit.txt, drawn and solved,
#                          then build/eltfit/fit.md (elt/fit.tcl): the
#                          constants of elt/elt.tcl; the committed elt/fit.md
#                          is a copy of one whole run
#
# Per geometry, in build/sweep/<NAME>/ (or build/eltfit/<NAME>/):
#   <NAME>.mag, .gds    painted by elt/sweep_draw.tcl (cells/draw.tcl's ELT procedures)
#   <NAME>.spice        Magic's extraction (signoff/extract.tcl, lvs mode): Magic's W
#   laplace.txt         build/eltenv/bin/python elt/laplace.py <NAME>.gds --cell <NAME>
#   magic_drc.txt       Magic drc(full) (signoff/drc_magic.tcl)
#   klayout.txt         the kit's KLayout deck (signoff/drc_klayout.tcl), per-rule counts
# (the fit needs only the drawing and laplace.txt).  Each Magic, KLayout
# or solver run is one process; `make -j2 sweep` runs two at a time.

.PHONY: sweep elt-fit
SWEEP_DIR   := $(B)/sweep
FIT_DIR     := $(B)/eltfit
SWEEP_LIST  := elt/sweep.txt
FIT_LIST    := elt/fit.txt
list_names   = $(shell awk '!/^\#/ && NF {print $$1}' $(1))
SWEEP_NAMES := $(call list_names,$(SWEEP_LIST))
FIT_NAMES   := $(call list_names,$(FIT_LIST))
ELT_PYTHON  := $(B)/eltenv/bin/python
list_geom    = $(shell awk -v n=$(2) '!/^\#/ && $$1 == n {print $$2, $$3, $$4, $$5}' $(1))

# ELT_GEOM_RULES dir name list -- drawing and Laplace solve of one geometry
define ELT_GEOM_RULES
$(1)/$(2)/$(2).gds: $(3) elt/sweep_draw.tcl $(COMMON_SRC)
	@mkdir -p $$(@D)
	GAD_GEOM="$(call list_geom,$(3),$(2))" GAD_NAME=$(2) GAD_OUT=$$(@D) $(MAGIC) elt/sweep_draw.tcl > $$(@D)/draw.log 2>&1 \
	  || { tail -20 $$(@D)/draw.log; exit 1; }
	@test -s $$@ && test -s $$(@D)/$(2).mag
$(1)/$(2)/$(2).mag: $(1)/$(2)/$(2).gds
$(1)/$(2)/laplace.txt: $(1)/$(2)/$(2).gds elt/laplace.py $(B)/eltenv/requirements.txt
	$(ELT_PYTHON) elt/laplace.py $(1)/$(2)/$(2).gds --cell $(2) > $$@.tmp 2> $$(@D)/laplace.log \
	  || { cat $$(@D)/laplace.log; rm -f $$@.tmp; exit 1; }
	@mv $$@.tmp $$@
endef

# SWEEP_RULES name -- extraction and DRC of one sweep geometry
define SWEEP_RULES
$(SWEEP_DIR)/$(1)/$(1).spice: $(SWEEP_DIR)/$(1)/$(1).gds signoff/extract.tcl
	GAD_LAYOUT=$(SWEEP_DIR)/$(1)/$(1).mag GAD_MODE=lvs GAD_NETLIST=$$@ $(MAGIC) signoff/extract.tcl > $$(@D)/ext.log 2>&1 \
	  || { tail -20 $$(@D)/ext.log; exit 1; }
$(SWEEP_DIR)/$(1)/magic_drc.txt: $(SWEEP_DIR)/$(1)/$(1).gds signoff/drc_magic.tcl
	GAD_LAYOUT=$(SWEEP_DIR)/$(1)/$(1).mag GAD_REPORT=$$@ $(MAGIC) signoff/drc_magic.tcl > $$(@D)/magic_drc.log 2>&1 \
	  || { tail -20 $$(@D)/magic_drc.log; exit 1; }
$(SWEEP_DIR)/$(1)/klayout.txt: $(SWEEP_DIR)/$(1)/$(1).gds signoff/drc_klayout.tcl
	$(TCLSH) signoff/drc_klayout.tcl $(SWEEP_DIR)/$(1)/$(1).gds $(1) $(SWEEP_DIR)/$(1)/klayout.lyrdb > $$@.tmp \
	  || { cat $$@.tmp; rm -f $$@.tmp; exit 1; }
	@mv $$@.tmp $$@
.PHONY: sweep-$(1)
sweep-$(1): $(foreach f,$(1).spice laplace.txt magic_drc.txt klayout.txt,$(SWEEP_DIR)/$(1)/$(f))
endef

$(foreach n,$(SWEEP_NAMES),$(eval $(call ELT_GEOM_RULES,$(SWEEP_DIR),$(n),$(SWEEP_LIST))))
$(foreach n,$(SWEEP_NAMES),$(eval $(call SWEEP_RULES,$(n))))
$(foreach n,$(FIT_NAMES),$(eval $(call ELT_GEOM_RULES,$(FIT_DIR),$(n),$(FIT_LIST))))

$(SWEEP_DIR)/sweep.md: $(foreach n,$(SWEEP_NAMES),sweep-$(n)) elt/sweep_report.tcl elt/sweep_lib.tcl elt/elt.tcl tech/figures.tcl $(SWEEP_LIST)
	$(TCLSH) elt/sweep_report.tcl $(SWEEP_LIST) $(SWEEP_DIR) > $@.tmp || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
sweep: $(SWEEP_DIR)/sweep.md
	@sed -n '/^## Misses/,/^## DRC/p' $(SWEEP_DIR)/sweep.md | sed '$$d'

$(FIT_DIR)/fit.md: $(foreach n,$(FIT_NAMES),$(FIT_DIR)/$(n)/laplace.txt) elt/fit.tcl elt/sweep_lib.tcl elt/elt.tcl tech/figures.tcl $(FIT_LIST)
	$(TCLSH) elt/fit.tcl $(FIT_LIST) $(FIT_DIR) > $@.tmp || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
elt-fit: $(FIT_DIR)/fit.md
	@sed -n '/^## Constants/,/^## /p' $(FIT_DIR)/fit.md
