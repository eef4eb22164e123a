# Makefile ---------------------------------------------------------------
# Logic flow of sar_ctrl outside the sign-off
# ------------------------------------------------------------------------

ROOT  := $(abspath ..)
WORK  := $(ROOT)/build/flow_work
CELLS := sar_comp_latch sar_bootstrap sar_comparator

.PHONY: flow

# The sign-off hands the bench the extracted cells. Here their
# schematics stand in, which have the same gates on sar_ctrl's outputs.
flow:
	$(MAKE) -C $(ROOT) netlists cdac
	mkdir -p $(WORK)
	cat $(CELLS:%=$(ROOT)/build/xschem/%.spice) $(ROOT)/build/spice/sar_cdac.spice > $(WORK)/cells.spice
	cd $(ROOT) && SIGNOFF_NETLIST=$(WORK)/cells.spice SIGNOFF_DIR=$(WORK) flow/logic_flow.sh
