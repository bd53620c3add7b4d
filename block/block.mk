# Routed block (Gaddra specification §10) with the constraints of §8.
# Included by the top Makefile (CELLS, B, MAGIC, MAGICRC, TCLSH,
# PYTHON_EXE, PDK_ROOT).
#
#   make block-floorplan   rows of gad_site, tracks, gad_gr taps, power grid
#   make block-place       placement, I/O pins, gad_gr in every gap
#   make block-route       global and detailed route; router DRC verdict
#   make block-power       VDD off met1, rails, straps and vias (power.txt)
#   make block-merge       routed DEF + cell GDS -> build/block/gad_block.gds
#   make block-drc         Magic drc(full) + the kit's KLayout deck (drc.txt)
#   make block-lvs         Magic extraction + netgen vs block/gad_block.v (lvs.txt)
#   make block-sta         OpenRCX per corner + OpenSTA (sta.txt)
#   make block-power-report  OpenSTA report_power per corner (power_report.txt;
#                          not the power grid, which is block-power)
#   make block-orient      every instance's orientation allowed by its LEF
#                          SYMMETRY and its row (orient.txt)
#   make block-signoff     every step above, then the gate (block.txt)
#
# Every check keeps one verdict line "<step><TAB>block<TAB>pass|fail<TAB>
# reason" in build/block/<step>.txt, pass or fail; only the gate fails
# the build, after every step has run.  Step times go to
# build/block/time_<step>.txt.
# The flow reads the committed views lib/gaddra.lef and lib/*.lib;
# BLOCK_LEF and BLOCK_LIB_<corner> may point elsewhere for a trial run.
# What a verdict is judged against (the corners, their RC rules, the DRC
# expectations) is set with 'override', so that neither the environment
# nor the command line can change it.

BLK           := $(B)/block
BLOCK_TOP     := gad_block
BLOCK_TLEF    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
BLOCK_LEF     ?= lib/gaddra.lef
# OpenROAD threads (detailed route); the machine is shared
BLOCK_THREADS ?= 2
# corners and their RC rules (Gaddra specification §6: tt with nom, ss with max)
override BLOCK_CORNERS := tt ss
BLOCK_LIB_tt  ?= lib/gaddra__tt_025C_1v80.lib
BLOCK_LIB_ss  ?= lib/gaddra__ss_100C_1v60.lib
override BLOCK_RC_tt   := nom
override BLOCK_RC_ss   := max
BLOCK_RCX_DIR := $(PDK_ROOT)/sky130A/libs.tech/openlane
override BLOCK_DRC_EXPECTED := signoff/drc_expected.txt

BLK_OPENROAD  := openroad -no_init -no_splash -exit
BLK_STA       := sta -no_init -no_splash -exit
BLOCK_COMMON  := block/config.tcl tech/figures.tcl
BLOCK_CELL_GDS = $(foreach c,$(CELLS),$(B)/$(c)/$(c).gds)
BLOCK_CELL_CDL = $(foreach c,$(CELLS),cells/$(c)/$(c).cdl)
BLOCK_VERDICTS = $(foreach s,route power orient drc lvs sta power_report,$(BLK)/$(s).txt)
blk_env = BLK_TLEF=$(BLOCK_TLEF) BLK_LEF=$(BLOCK_LEF) BLK_VERILOG=block/gad_block.v

# blk_timed STEP CMD -- run CMD and keep its wall time in time_STEP.txt
blk_timed = t0=$$(date +%s.%N); rc=0; { $(2); } || rc=$$?; t1=$$(date +%s.%N); \
  awk -v s="$(1)" -v a="$$t0" -v b="$$t1" 'BEGIN { printf "%s\t%.1f\n", s, b - a }' > $(BLK)/time_$(1).txt; \
  exit $$rc
# blk_verdict OUT CMD -- run CMD (a check printing one verdict line, exit
# 0 pass, 1 fail, 2 cannot run) and keep its line in OUT when it decided;
# a check that could not decide, or printed anything else, fails here.
blk_verdict = rc=0; $(2) > $(1).tmp || rc=$$?; cat $(1).tmp; \
  if [ $$rc -gt 1 ] || [ "$$(wc -l < $(1).tmp)" -ne 1 ]; then \
    echo "$(1): the check could not decide (exit $$rc)"; rm -f $(1).tmp; exit 1; fi; \
  mv $(1).tmp $(1)

# $(BLK)/<name>.path holds the path a setting gives (BLOCK_LEF,
# BLOCK_LIB_<corner>) and is rewritten only when that path changes, so
# that pointing a setting at another file remakes what was made from it
.PHONY: blk-force
define BLOCK_PATH_RULE
$(BLK)/$(1).path: blk-force
	@mkdir -p $(BLK); [ "$$$$(cat $$@ 2>/dev/null)" = "$(2)" ] || echo "$(2)" > $$@
endef
$(eval $(call BLOCK_PATH_RULE,lef,$(BLOCK_LEF)))
$(foreach c,$(BLOCK_CORNERS),$(eval $(call BLOCK_PATH_RULE,lib_$(c),$(BLOCK_LIB_$(c)))))

.PHONY: block-floorplan block-place block-route block-power block-orient block-merge block-drc block-lvs block-sta \
  block-power-report block-signoff

# ------------------------------------------------------------ OpenROAD
$(BLK)/1_floorplan.odb: block/floorplan.tcl block/power.tcl $(BLOCK_COMMON) $(BLOCK_LEF) $(BLK)/lef.path block/gad_block.v
	@mkdir -p $(BLK)
	@$(call blk_timed,floorplan,$(blk_env) BLK_OUT=$@ $(BLK_OPENROAD) block/floorplan.tcl > $(BLK)/floorplan.log 2>&1 \
	  || { tail -20 $(BLK)/floorplan.log; false; })
	@grep -E '^(power|floorplan):' $(BLK)/floorplan.log

$(BLK)/2_place.odb: $(BLK)/1_floorplan.odb block/place.tcl $(BLOCK_COMMON)
	@$(call blk_timed,place,BLK_IN=$< BLK_OUT=$@ $(BLK_OPENROAD) block/place.tcl > $(BLK)/place.log 2>&1 \
	  || { tail -20 $(BLK)/place.log; false; })
	@grep -E '^place:' $(BLK)/place.log

$(BLK)/3_route.odb $(BLK)/$(BLOCK_TOP).def $(BLK)/$(BLOCK_TOP).v $(BLK)/route_drc.rpt &: $(BLK)/2_place.odb block/route.tcl $(BLOCK_COMMON)
	@$(call blk_timed,route,BLK_IN=$< BLK_DIR=$(BLK) $(BLK_OPENROAD) -threads $(BLOCK_THREADS) block/route.tcl > $(BLK)/route.log 2>&1 \
	  || { tail -20 $(BLK)/route.log; false; })

$(BLK)/route.txt: $(BLK)/route_drc.rpt block/route_verdict.tcl
	@$(call blk_verdict,$@,$(TCLSH) block/route_verdict.tcl $<)

$(BLK)/power.txt: $(BLK)/3_route.odb block/power_check.tcl $(BLOCK_COMMON)
	@rc=0; BLK_IN=$< $(BLK_OPENROAD) block/power_check.tcl > $(BLK)/power.log 2>&1 || rc=$$?; \
	  awk '/^power\t/' $(BLK)/power.log > $@.tmp; cat $@.tmp; \
	  if [ $$rc -gt 1 ] || [ "$$(wc -l < $@.tmp)" -ne 1 ]; then \
	    echo "$@: the check could not decide (exit $$rc)"; tail -5 $(BLK)/power.log; rm -f $@.tmp; exit 1; fi; \
	  mv $@.tmp $@

# orientations (Gaddra specification §2.5): every placed instance in an
# orientation that its cell's LEF SYMMETRY and its row allow
$(BLK)/orient.txt: $(BLK)/3_route.odb block/orient_check.tcl $(BLOCK_COMMON)
	@rc=0; BLK_IN=$< $(BLK_OPENROAD) block/orient_check.tcl > $(BLK)/orient.log 2>&1 || rc=$$?; \
	  awk '/^orient\t/' $(BLK)/orient.log > $@.tmp; cat $@.tmp; \
	  if [ $$rc -gt 1 ] || [ "$$(wc -l < $@.tmp)" -ne 1 ]; then \
	    echo "$@: the check could not decide (exit $$rc)"; tail -5 $(BLK)/orient.log; rm -f $@.tmp; exit 1; fi; \
	  mv $@.tmp $@

# ------------------------------------------------------------ merged GDS
$(BLK)/$(BLOCK_TOP).gds $(BLK)/$(BLOCK_TOP).inst &: $(BLK)/$(BLOCK_TOP).def $(BLOCK_CELL_GDS) $(BLOCK_LEF) $(BLK)/lef.path block/merge.py
	@$(call blk_timed,merge,klayout -zz -r block/merge.py -rd tlef=$(BLOCK_TLEF) -rd lef=$(BLOCK_LEF) \
	  -rd defin=$(BLK)/$(BLOCK_TOP).def -rd gds="$(BLOCK_CELL_GDS)" -rd top=$(BLOCK_TOP) \
	  -rd laymap=$(BLK)/merge.map -rd out=$(BLK)/$(BLOCK_TOP).gds -rd inst=$(BLK)/$(BLOCK_TOP).inst > $(BLK)/merge.log 2>&1 \
	  || { cat $(BLK)/merge.log; rm -f $(BLK)/$(BLOCK_TOP).gds; false; })
	@grep -E '^merge:' $(BLK)/merge.log

# ------------------------------------------------------------ DRC
# Magic drc(full) with the project's DRC script on Magic's copy of the
# merged GDS, the kit's KLayout deck on the GDS itself, and the project's
# DRC verdict (poly.11: exactly the listed count per instance; nothing else)
$(BLK)/mag/$(BLOCK_TOP).mag: $(BLK)/$(BLOCK_TOP).gds block/gds2mag.tcl
	GAD_GDS=$< GAD_TOP=$(BLOCK_TOP) GAD_OUT=$(BLK)/mag $(MAGIC) block/gds2mag.tcl > $(BLK)/gds2mag.log 2>&1 \
	  || { tail -20 $(BLK)/gds2mag.log; exit 1; }

$(BLK)/drc/magic.txt: $(BLK)/mag/$(BLOCK_TOP).mag signoff/drc_magic.tcl
	@mkdir -p $(@D)
	@$(call blk_timed,drc_magic,GAD_LAYOUT=$< GAD_PATH="$(BLK)/mag" GAD_REPORT=$@ \
	  $(MAGIC) signoff/drc_magic.tcl > $(BLK)/drc/magic.log 2>&1 || { tail -20 $(BLK)/drc/magic.log; false; })
	@test -s $@

$(BLK)/drc/klayout.lyrdb: $(BLK)/$(BLOCK_TOP).gds signoff/drc_klayout.tcl
	@mkdir -p $(@D)
	@$(call blk_timed,drc_klayout,$(TCLSH) signoff/drc_klayout.tcl $< $(BLOCK_TOP) $@ > $(BLK)/drc/klayout.txt \
	  || { cat $(BLK)/drc/klayout.txt; rm -f $@; false; })

# where the ELT rings are (the verdict places each poly.11 box on one)
$(BLK)/drc/rings.txt: $(BLK)/$(BLOCK_TOP).gds signoff/drc_rings.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) signoff/drc_rings.py $< $(BLOCK_TOP) $@ > $(BLK)/drc/rings.log 2>&1 \
	  || { cat $(BLK)/drc/rings.log; rm -f $@; exit 1; }

$(BLK)/drc.txt: $(BLK)/drc/magic.txt $(BLK)/drc/klayout.lyrdb $(BLK)/$(BLOCK_TOP).inst $(BLK)/drc/rings.txt $(BLOCK_DRC_EXPECTED) \
    signoff/drc_verdict.tcl signoff/drc_klayout.tcl
	@$(call blk_verdict,$@,$(TCLSH) signoff/drc_verdict.tcl $(BLOCK_TOP) $(BLK)/drc/magic.txt $(BLK)/drc/klayout.lyrdb \
	  $(BLK)/$(BLOCK_TOP).inst $(BLK)/drc/rings.txt $(BLOCK_DRC_EXPECTED))

# ------------------------------------------------------------ LVS
$(BLK)/$(BLOCK_TOP).lvs.spice: $(BLK)/$(BLOCK_TOP).gds signoff/extract.tcl
	@$(call blk_timed,extract,GAD_LAYOUT=$< GAD_TOP=$(BLOCK_TOP) GAD_MODE=lvs GAD_NETLIST=$@ $(MAGIC) signoff/extract.tcl > $(BLK)/extract.log 2>&1 \
	  || { tail -20 $(BLK)/extract.log; rm -f $@; false; })

$(BLK)/$(BLOCK_TOP).schem.spice: block/gad_block.v block/v2spice.tcl $(BLOCK_CELL_CDL)
	@mkdir -p $(BLK)
	$(TCLSH) block/v2spice.tcl block/gad_block.v $(BLOCK_TOP) $@ $(BLOCK_CELL_CDL)

$(BLK)/lvs.txt: $(BLK)/$(BLOCK_TOP).lvs.spice $(BLK)/$(BLOCK_TOP).schem.spice block/lvs.tcl
	@$(call blk_verdict,$@,$(TCLSH) block/lvs.tcl $(BLK)/$(BLOCK_TOP).lvs.spice $(BLK)/$(BLOCK_TOP).schem.spice $(BLOCK_TOP) $(BLK)/lvs)

# ------------------------------------------------------------ STA
# parasitics: OpenRCX with the corner's RC rules (nom, max)
$(BLK)/$(BLOCK_TOP).%.spef: $(BLK)/3_route.odb block/rcx.tcl $(BLOCK_COMMON)
	@$(call blk_timed,rcx_$*,BLK_IN=$< BLK_RCX_RULES=$(BLOCK_RCX_DIR)/rules.openrcx.sky130A.$*.calibre BLK_OUT=$@ \
	  $(BLK_OPENROAD) block/rcx.tcl > $(BLK)/rcx_$*.log 2>&1 || { tail -20 $(BLK)/rcx_$*.log; rm -f $@; false; })

define BLOCK_STA_RULES
$(BLK)/sta_$(1).rpt: $(BLOCK_LIB_$(1)) $(BLK)/lib_$(1).path $(BLK)/$(BLOCK_TOP).$(BLOCK_RC_$(1)).spef $(BLK)/$(BLOCK_TOP).v block/gad_block.sdc block/sta.tcl
	BLK_CORNER=$(1) BLK_LIB=$(BLOCK_LIB_$(1)) BLK_NETLIST=$(BLK)/$(BLOCK_TOP).v BLK_TOP=$(BLOCK_TOP) \
	  BLK_SDC=block/gad_block.sdc BLK_SPEF=$(BLK)/$(BLOCK_TOP).$(BLOCK_RC_$(1)).spef BLK_REPORT=$$@ \
	  $(BLK_STA) block/sta.tcl > $(BLK)/sta_$(1).log 2>&1 || { tail -20 $(BLK)/sta_$(1).log; rm -f $$@; exit 1; }
endef
$(foreach c,$(BLOCK_CORNERS),$(eval $(call BLOCK_STA_RULES,$(c))))

$(BLK)/sta.txt: $(foreach c,$(BLOCK_CORNERS),$(BLK)/sta_$(c).rpt) block/sta_verdict.tcl
	@$(call blk_verdict,$@,$(TCLSH) block/sta_verdict.tcl $(foreach c,$(BLOCK_CORNERS),$(c):$(BLOCK_RC_$(c)):$(BLK)/sta_$(c).rpt))

# ------------------------------------------------------------ report_power
# OpenSTA's report_power per corner (Gaddra specification §9.6) with the
# corner's parasitics; the file keeps OpenSTA's whole output and its exit
# code, and the verdict fails on any warning, error or critical message.
define BLOCK_POWER_REPORT_RULES
$(BLK)/report_power_$(1).rpt: $(BLOCK_LIB_$(1)) $(BLK)/lib_$(1).path $(BLK)/$(BLOCK_TOP).$(BLOCK_RC_$(1)).spef $(BLK)/$(BLOCK_TOP).v \
    block/gad_block.sdc block/power_report.tcl $(BLOCK_COMMON)
	@rc=0; BLK_CORNER=$(1) BLK_LIB=$(BLOCK_LIB_$(1)) BLK_NETLIST=$(BLK)/$(BLOCK_TOP).v BLK_TOP=$(BLOCK_TOP) \
	  BLK_SDC=block/gad_block.sdc BLK_SPEF=$(BLK)/$(BLOCK_TOP).$(BLOCK_RC_$(1)).spef \
	  $(BLK_STA) block/power_report.tcl > $$@.tmp 2>&1 || rc=$$$$?; \
	  printf 'exit\t%s\n' $$$$rc >> $$@.tmp; mv $$@.tmp $$@
endef
$(foreach c,$(BLOCK_CORNERS),$(eval $(call BLOCK_POWER_REPORT_RULES,$(c))))

$(BLK)/power_report.txt: $(foreach c,$(BLOCK_CORNERS),$(BLK)/report_power_$(c).rpt) block/power_report_verdict.tcl
	@$(call blk_verdict,$@,$(TCLSH) block/power_report_verdict.tcl \
	  $(foreach c,$(BLOCK_CORNERS),$(c):$(BLOCK_RC_$(c)):$(BLK)/report_power_$(c).rpt))

# ------------------------------------------------------------ steps and gate
block-floorplan: $(BLK)/1_floorplan.odb
block-place: $(BLK)/2_place.odb
block-route: $(BLK)/route.txt
	@$(TCLSH) block/gate.tcl $(BLK)/route.gate.txt $(BLK) $<
block-power: $(BLK)/power.txt
	@$(TCLSH) block/gate.tcl $(BLK)/power.gate.txt $(BLK) $<
block-orient: $(BLK)/orient.txt
	@$(TCLSH) block/gate.tcl $(BLK)/orient.gate.txt $(BLK) $<
block-merge: $(BLK)/$(BLOCK_TOP).gds
block-drc: $(BLK)/drc.txt
	@$(TCLSH) block/gate.tcl $(BLK)/drc.gate.txt $(BLK) $<
block-lvs: $(BLK)/lvs.txt
	@$(TCLSH) block/gate.tcl $(BLK)/lvs.gate.txt $(BLK) $<
block-sta: $(BLK)/sta.txt
	@$(TCLSH) block/gate.tcl $(BLK)/sta.gate.txt $(BLK) $<
block-power-report: $(BLK)/power_report.txt
	@$(TCLSH) block/gate.tcl $(BLK)/power_report.gate.txt $(BLK) $<

block-signoff: $(BLOCK_VERDICTS)
	@$(TCLSH) block/gate.tcl $(BLK)/block.txt $(BLK) $(BLOCK_VERDICTS)
