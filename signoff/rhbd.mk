# Radiation-hardening geometry check (Gaddra specification §5.5, rules
# RH.1-RH.4; signoff/RHBD.md).  Included by the top Makefile after
# signoff/signoff.mk (keep_verdict) and block/block.mk (BLK, BLOCK_TOP).
#
#   make CELL=<cell> rhbd   the check on build/<cell>/<cell>.gds
#   make signoff-rhbd       every cell, the abutment array (the tiled GDS
#                           that the KLayout DRC reads) and the routed
#                           block's merged GDS; build/rhbd/signoff-rhbd.txt
#
# Each run keeps one verdict line "rhbd<TAB>name<TAB>pass|fail<TAB>reason"
# in build/rhbd/<name>/verdict.txt and its violations (rule, location in
# um) in build/rhbd/<name>/report.txt; signoff/rhbd.py exits 0 pass,
# 1 fail, 2 cannot run, and keep_verdict fails the recipe on 2.

.PHONY: rhbd signoff-rhbd
RHBD_DIR  := $(B)/rhbd
RHBD_DEPS := signoff/rhbd.py tech/figures.tcl

# rhbd_rule NAME GDS
define RHBD_RULE
$(RHBD_DIR)/$(1)/verdict.txt: $(2) $(RHBD_DEPS)
	@mkdir -p $$(@D)
	@$$(call keep_verdict,$$@,$(PYTHON_EXE) signoff/rhbd.py $(1) $(2) $(RHBD_DIR)/$(1)/report.txt)
endef
$(foreach c,$(CELLS),$(eval $(call RHBD_RULE,$(c),$(B)/$(c)/$(c).gds)))
$(eval $(call RHBD_RULE,abut,$(DRC_DIR)/abut/abut.tiled.gds))
$(eval $(call RHBD_RULE,$(BLOCK_TOP),$(BLK)/$(BLOCK_TOP).gds))

RHBD_VERDICTS := $(foreach n,$(CELLS) abut $(BLOCK_TOP),$(RHBD_DIR)/$(n)/verdict.txt)

rhbd: $(RHBD_DIR)/$(CELL)/verdict.txt
	@$(TCLSH) signoff/drc_verdict.tcl -gate $^

$(RHBD_DIR)/signoff-rhbd.txt: $(RHBD_VERDICTS)
	cat $^ > $@

signoff-rhbd: $(RHBD_DIR)/signoff-rhbd.txt
	@$(TCLSH) signoff/drc_verdict.tcl -gate $(RHBD_VERDICTS)
