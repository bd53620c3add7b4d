# FO4 bench (Gaddra specification §7.1): gad_inv_x1 beside the kit's
# sky130_fd_sc_hd__inv_1 on the same bench and models.  Included by
# char/char.mk.
#   make fo4          run the bench on both inverters at tt, write
#                     build/fo4/report.md and check it against the committed
#                     char/fo4/report.md (each figure within 1%)
#   make fo4-update   the same run, written to char/fo4/report.md
#   make fo4-whatif   §5.6 what-if: gad_inv_x1 with its ELT at the ELT
#                     procedure's W instead of Magic's, on the FO4 bench and
#                     at the tt Liberty arc's §7.6 point, beside the
#                     extracted W; build/fo4/whatif/whatif.md (never fed to
#                     LVS or to the Liberty)
#   make fo4-whatif-update   the same, written to char/fo4/whatif.md
# The kit's cell is read by Magic where the kit keeps it and extracted by
# signoff/extract.tcl in pex mode, the project cells' own commands, by the
# kit comparison's rule (char/kit/kit.mk); its extraction output goes to
# build/kit/sky130_fd_sc_hd__inv_1/ only.
.PHONY: fo4 fo4-update fo4-whatif fo4-whatif-update

FO4       := $(B)/fo4
FO4_KIT   := sky130_fd_sc_hd__inv_1
FO4_SRC   := char/fo4/fo4.tcl char/fo4/fo4.sp char/kit/kit.tcl char/common.tcl char/corners.tcl

$(FO4)/gad_inv_x1.res: $(B)/gad_inv_x1/gad_inv_x1.pex.spice $(FO4_SRC)
	@mkdir -p $(FO4)
	$(TCLSH) char/fo4/fo4.tcl run gad_inv_x1 $< $(B)/gad_inv_x1/ext_pex.log $@
$(FO4)/$(FO4_KIT).res: $(KB)/$(FO4_KIT)/$(FO4_KIT).pex.spice $(FO4_SRC)
	@mkdir -p $(FO4)
	$(TCLSH) char/fo4/fo4.tcl run $(FO4_KIT) $< $(KB)/$(FO4_KIT)/ext_pex.log $@

$(FO4)/report.md: $(FO4)/gad_inv_x1.res $(FO4)/$(FO4_KIT).res
	$(TCLSH) char/fo4/fo4.tcl report $^ $@ "make fo4"
$(FO4)/check.txt: char/fo4/report.md $(FO4)/report.md
	$(TCLSH) char/fo4/fo4.tcl check $^ > $@.tmp || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@; cat $@
fo4: $(FO4)/check.txt

fo4-update: $(FO4)/gad_inv_x1.res $(FO4)/$(FO4_KIT).res
	$(TCLSH) char/fo4/fo4.tcl report $^ char/fo4/report.md "make fo4-update"

# ---- §5.6 what-if: gad_inv_x1 with the ELT procedure's W (build/fo4/whatif/)
FO4W := $(FO4)/whatif
$(FO4W)/gad_inv_x1.whatif.spice: $(B)/gad_inv_x1/gad_inv_x1.pex.spice char/fo4/whatif.tcl char/fo4/fo4.tcl \
		elt/elt.tcl tech/figures.tcl cells/gad_inv_x1/gad_inv_x1.cdl
	@mkdir -p $(FO4W)
	$(TCLSH) char/fo4/whatif.tcl netlist $< $@
$(FO4W)/fo4/gad_inv_x1.res: $(FO4W)/gad_inv_x1.whatif.spice $(FO4_SRC)
	@mkdir -p $(FO4W)/fo4
	$(TCLSH) char/fo4/fo4.tcl run gad_inv_x1 $< $(B)/gad_inv_x1/ext_pex.log $@
$(FO4W)/tt.data: $(FO4W)/gad_inv_x1.whatif.spice $(CB)/shape_tt.data char/fo4/whatif.tcl char/characterize.tcl $(CHAR_COMMON)
	$(TCLSH) char/fo4/whatif.tcl lib $< $(CB)/shape_tt.data $@
FO4W_IN := $(FO4)/gad_inv_x1.res $(FO4W)/fo4/gad_inv_x1.res $(CB)/gad_inv_x1/tt.data $(FO4W)/tt.data $(FO4W)/gad_inv_x1.whatif.spice
$(FO4W)/whatif.md: $(FO4W_IN) char/fo4/whatif.tcl
	$(TCLSH) char/fo4/whatif.tcl report $(FO4W_IN) $@ "make fo4-whatif"
fo4-whatif: $(FO4W)/whatif.md
	@cat $<
fo4-whatif-update: $(FO4W_IN) char/fo4/whatif.tcl
	$(TCLSH) char/fo4/whatif.tcl report $(FO4W_IN) char/fo4/whatif.md "make fo4-whatif-update"
