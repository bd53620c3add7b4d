# The comparison with the kit's cells (Gaddra specification §7.1).
# Included by char/char.mk (before char/fo4/fo4.mk, which reads the kit's
# inv_1 through the extraction rule below).
#   make kit-compare          extract the kit's inv_1, ha_1 and fa_1 where the
#                             kit keeps them, characterize those that
#                             char/kit/kit.tcl does not list as waiting, and the
#                             Gaddra cells beside them, at tt and ss; write
#                             build/char/kit/kit_compare.md and check it against
#                             the committed char/kit_compare.md (each figure
#                             within 1%, every row and section in both)
#                             -> build/char/kit/check.txt
#   make kit-compare-update   the same run, written to char/kit_compare.md
# Each kit cell is read by Magic from $PDK_ROOT/sky130A/libs.ref/
# sky130_fd_sc_hd/mag and extracted by signoff/extract.tcl in pex mode, the
# project cells' own commands; its output goes to build/kit/<cell>/ only.
.PHONY: kit-compare kit-compare-update

KB         := $(B)/kit
KIT_MAGDIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
KIT_SRC    := char/kit/kit.tcl char/characterize.tcl $(CHAR_COMMON) signoff/lib.tcl
# every kit cell compared; those characterized now; the Gaddra cells of
# the pairs that are in the library's list (char/cells.tcl)
KIT_ALL    := $(shell $(TCLSH) char/kit/kit.tcl all)
KIT_CHAR   := $(shell $(TCLSH) char/kit/kit.tcl cells)
KIT_GAD    := $(shell $(TCLSH) char/kit/kit.tcl gad)
ifeq ($(strip $(KIT_ALL)),)
$(error char/kit/kit.tcl gave no kit cell)
endif

# ---- a kit cell's extraction with R and C, read where the kit keeps it
define KIT_PEX
$(KB)/$(1)/$(1).pex.spice: signoff/extract.tcl
	@test -f $(KIT_MAGDIR)/$(1).mag || { echo "kit: no kit layout $(KIT_MAGDIR)/$(1).mag"; exit 1; }
	@mkdir -p $(KB)/$(1)
	GAD_LAYOUT=$(KIT_MAGDIR)/$(1).mag GAD_MODE=pex GAD_NETLIST=$$@ $(MAGIC) signoff/extract.tcl > $(KB)/$(1)/ext_pex.log 2>&1 \
	  || { tail -20 $(KB)/$(1)/ext_pex.log; exit 1; }
endef
$(foreach c,$(KIT_ALL),$(eval $(call KIT_PEX,$(c))))

# ---- a kit cell characterized by char/characterize.tcl at one corner: its
# ngspice runs (the operating points "leak", then one per input pin) side by
# side as far as make's -j allows, as char.mk runs the Gaddra cells', then
# the data from them (characterize.tcl's -parts mode)
KIT_PARTS = $(shell $(TCLSH) char/kit/kit.tcl parts $(1))
define KIT_PART
$(CB)/kit/$(1)/work_$(2)/sweep_$(2)_$(3).res: $(KB)/$(1)/$(1).pex.spice $(CB)/shape_$(2).data $(KIT_SRC)
	@mkdir -p $(CB)/kit/$(1)
	$(TCLSH) char/kit/kit.tcl part $(1) $(2) $(KB)/$(1)/$(1).pex.spice $(KB)/$(1)/ext_pex.log $(CB)/kit/$(1) $(CB)/shape_$(2).data $(3)
endef
$(foreach c,$(KIT_CHAR),$(foreach k,$(CHAR_CORNERS),$(foreach p,$(call KIT_PARTS,$(c)),$(eval $(call KIT_PART,$(c),$(k),$(p))))))
define KIT_CHAR_CORNER
$(CB)/kit/$(1)/$(2).data: $(foreach p,$(call KIT_PARTS,$(1)),$(CB)/kit/$(1)/work_$(2)/sweep_$(2)_$(p).res) \
		$(KB)/$(1)/$(1).pex.spice $(CB)/shape_$(2).data $(KIT_SRC)
	$(TCLSH) char/kit/kit.tcl char $(1) $(2) $(KB)/$(1)/$(1).pex.spice $(KB)/$(1)/ext_pex.log $(CB)/kit/$(1) $(CB)/shape_$(2).data
endef
$(foreach c,$(KIT_CHAR),$(foreach k,$(CHAR_CORNERS),$(eval $(call KIT_CHAR_CORNER,$(c),$(k)))))

KIT_DATA := $(foreach c,$(KIT_CHAR),$(foreach k,$(CHAR_CORNERS),$(CB)/kit/$(c)/$(k).data)) \
            $(foreach c,$(KIT_GAD),$(foreach k,$(CHAR_CORNERS),$(CB)/$(c)/$(k).data))

# every kit cell's extraction, characterized or not: the report checks
# where Magic read it and its ports
KIT_PEX_ALL := $(foreach c,$(KIT_ALL),$(KB)/$(c)/$(c).pex.spice)

$(CB)/kit/kit_compare.md: $(KIT_PEX_ALL) $(KIT_DATA) char/kit/kit.tcl
	@mkdir -p $(CB)/kit
	$(TCLSH) char/kit/kit.tcl report $@ "make kit-compare" $(KIT_PEX_ALL) $(KIT_DATA)
$(CB)/kit/check.txt: char/kit_compare.md $(CB)/kit/kit_compare.md
	$(TCLSH) char/kit/kit.tcl check $^ > $@.tmp || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@; cat $@
kit-compare: $(CB)/kit/check.txt

kit-compare-update: $(KIT_PEX_ALL) $(KIT_DATA) char/kit/kit.tcl
	$(TCLSH) char/kit/kit.tcl report char/kit_compare.md "make kit-compare-update" $(KIT_PEX_ALL) $(KIT_DATA)
