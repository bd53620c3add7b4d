# Logical-effort sizing for SKY130 ELTs (Gaddra specification §4.2).
# Included by the top Makefile.
#   make sizing          rerun the sizing (sizing/sizing.tcl run: draw and extract
#                        the test devices, ngspice, compute) into build/sizing/report.md
#                        and compare every figure with the committed sizing/report.md
#                        within the tolerance of sizing/lib.tcl (sz::tol):
#                        build/sizing/check.txt, one verdict line
#   make sizing-update   rerun it and write sizing/report.md (commit it)
# ngspice runs two decks at a time, one thread each (GAD_SIZING_JOBS).
.PHONY: sizing sizing-update

SIZING_SRC := sizing/sizing.tcl sizing/devices.tcl sizing/plan.tcl sizing/lib.tcl sizing/report.tcl \
              signoff/extract.tcl char/common.tcl char/corners.tcl $(COMMON_SRC)

$(B)/sizing/report.md: $(B)/gad_inv_x1/gad_inv_x1.pex.spice $(SIZING_SRC)
	@rm -rf $(B)/sizing/mag $(B)/sizing/ext $(B)/sizing/decks
	@mkdir -p $(B)/sizing
	GAD_SIZING_COMMAND="make sizing" $(TCLSH) sizing/sizing.tcl run $(B)/sizing > $(B)/sizing/run.log 2>&1 \
	  || { tail -30 $(B)/sizing/run.log; exit 1; }
	@test -s $@

$(B)/sizing/check.txt: $(B)/sizing/report.md sizing/report.md sizing/lib.tcl sizing/sizing.tcl signoff/lib.tcl
	$(TCLSH) sizing/sizing.tcl check sizing/report.md $(B)/sizing/report.md > $@.tmp 2> $(B)/sizing/check.err \
	  || { cat $@.tmp $(B)/sizing/check.err; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@; cat $@

sizing: $(B)/sizing/check.txt

sizing-update: $(B)/gad_inv_x1/gad_inv_x1.pex.spice
	@rm -rf $(B)/sizing
	@mkdir -p $(B)/sizing
	GAD_SIZING_COMMAND="make sizing-update" $(TCLSH) sizing/sizing.tcl run $(B)/sizing > $(B)/sizing/run.log 2>&1 \
	  || { tail -30 $(B)/sizing/run.log; exit 1; }
	cp $(B)/sizing/report.md sizing/report.md
	@echo "sizing-update: wrote sizing/report.md"
