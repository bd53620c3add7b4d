# Gaddra -- radiation-tolerant ELT cell library for sky130A.
#   make signoff            build and sign off every cell (the main job)
#   make test               run the test suite (what .ci/run runs)
#   make CELL=gad_inv_x1 layout|drc|lvs|pex|sim|lib|lef|rhbd    one step, one cell
#   make unmet              print the unmet list (UNMET.md)
#   make sweep              the ELT sweep (elt/elt.mk, elt/README.md)
#   make sizing             logical-effort sizing rerun and compared with sizing/report.md
# Every step writes under build/ (never committed).

SHELL       := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
.SUFFIXES:

# The library's cells: the one list is char/cells.tcl (one `char::cell`
# line per cell); LOGIC_CELLS are those of kind logic.
CELLS       := $(shell echo 'source char/cells.tcl; puts [dict keys $$char::cells]' | tclsh)
LOGIC_CELLS := $(shell echo 'source char/cells.tcl; puts [char::cells_of logic]' | tclsh)
ifeq ($(CELLS),)
$(error char/cells.tcl gave no cell list)
endif
CELL        ?= gad_inv_x1
B           := build
PDK_ROOT    ?= /opt/pdk
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC       := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON_EXE  ?= /opt/eda/bin/python3
TCLSH       := tclsh
export PDK_ROOT PYTHON_EXE

ifeq ($(filter $(CELL),$(CELLS)),)
$(error CELL=$(CELL) is not a Gaddra cell; cells are: $(CELLS))
endif

COMMON_SRC := tech/figures.tcl elt/elt.tcl cells/draw.tcl signoff/build.tcl

.PHONY: all setup signoff views-agree test unmet layout figures drc lvs pex sim lib lef clean check-tools
all: signoff

# set-up: missing Debian packages installed, tools and kit checked
setup check-tools:
	@bash signoff/setup.sh

# ---------------------------------------------------------------- layout
# build/<cell>/<cell>.mag and .gds from cells/<cell>/<cell>.tcl
define CELL_RULES
$(B)/$(1)/$(1).gds: cells/$(1)/$(1).tcl $(COMMON_SRC)
	@mkdir -p $(B)/$(1)
	GAD_CELL=$(1) GAD_OUT=$(B)/$(1) $(MAGIC) signoff/build.tcl > $(B)/$(1)/build.log 2>&1 \
	  || { tail -20 $(B)/$(1)/build.log; exit 1; }
	@test -s $(B)/$(1)/$(1).gds && test -s $(B)/$(1)/$(1).mag
$(B)/$(1)/$(1).mag: $(B)/$(1)/$(1).gds

# layout netlist for LVS, parasitic netlist for simulation
$(B)/$(1)/$(1).lvs.spice: $(B)/$(1)/$(1).gds signoff/extract.tcl
	GAD_LAYOUT=$(B)/$(1)/$(1).mag GAD_MODE=lvs GAD_NETLIST=$$@ $(MAGIC) signoff/extract.tcl > $(B)/$(1)/ext_lvs.log 2>&1 \
	  || { tail -20 $(B)/$(1)/ext_lvs.log; exit 1; }
$(B)/$(1)/$(1).pex.spice: $(B)/$(1)/$(1).gds signoff/extract.tcl
	GAD_LAYOUT=$(B)/$(1)/$(1).mag GAD_MODE=pex GAD_NETLIST=$$@ $(MAGIC) signoff/extract.tcl > $(B)/$(1)/ext_pex.log 2>&1 \
	  || { tail -20 $(B)/$(1)/ext_pex.log; exit 1; }

# LVS: netgen, kit setup, hand CDL; the report line is kept in lvs.txt
$(B)/$(1)/lvs.txt: $(B)/$(1)/$(1).lvs.spice cells/$(1)/$(1).cdl signoff/lvs.tcl signoff/lib.tcl
	$(TCLSH) signoff/lvs.tcl $(1) $(B)/$(1)/$(1).lvs.spice cells/$(1)/$(1).cdl $(B)/$(1)/lvs > $$@.tmp \
	  || { cat $$@.tmp; rm -f $$@.tmp; exit 1; }
	@mv $$@.tmp $$@; cat $$@

# Figures (§3) measured on the drawn cell
$(B)/$(1)/figures.txt: $(B)/$(1)/$(1).gds cells/$(1)/$(1).cdl signoff/measure.py signoff/figures_check.tcl tech/figures.tcl
	$(PYTHON_EXE) signoff/measure.py $(B)/$(1)/$(1).gds $(B)/$(1)/$(1).mag > $(B)/$(1)/measured.txt
	$(TCLSH) signoff/figures_check.tcl $(1) $(B)/$(1)/measured.txt > $$@.tmp \
	  || { cat $$@.tmp; rm -f $$@.tmp; exit 1; }
	@mv $$@.tmp $$@; cat $$@
endef
$(foreach c,$(CELLS),$(eval $(call CELL_RULES,$(c))))

layout:  $(B)/$(CELL)/$(CELL).gds
figures: $(B)/$(CELL)/figures.txt
lvs:    $(B)/$(CELL)/lvs.txt
pex:    $(B)/$(CELL)/$(CELL).pex.spice

# the other steps live beside their scripts
include signoff/signoff.mk
include char/char.mk
include views/views.mk
include block/block.mk
include signoff/rhbd.mk
include elt/elt.mk
include tests/tests.mk
include sizing/sizing.mk

# every view names the same pins (LEF, CDL, Verilog, Liberty)
LIBERTY_FILES := lib/gaddra__tt_025C_1v80.lib lib/gaddra__ss_100C_1v60.lib
$(B)/views/agree.txt: lib/gaddra.lef lib/gaddra.v $(LIBERTY_FILES) $(foreach c,$(CELLS),cells/$(c)/$(c).cdl) views/agree.tcl
	@mkdir -p $(@D)
	$(TCLSH) views/agree.tcl "$(CELLS)" lib/gaddra.lef lib/gaddra.v $(LIBERTY_FILES) > $@.tmp \
	  || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@; cat $@
views-agree: $(B)/views/agree.txt

signoff: setup $(foreach c,$(CELLS),$(B)/$(c)/lvs.txt $(B)/$(c)/figures.txt) signoff-drc signoff-rhbd signoff-char signoff-lef views-agree block-signoff
	@echo "signoff: every cell built and signed off; see build/*/ reports"

unmet:
	@cat UNMET.md

clean:
	rm -rf $(B)
