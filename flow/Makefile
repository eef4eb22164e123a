# Makefile ---------------------------------------------------------------
# Logic flow of sar_ctrl outside the sign-off
# ------------------------------------------------------------------------

ROOT  := $(abspath ..)
WORK  := $(ROOT)/build/flow_work
CELLS := sar_bp_driver sar_comp_latch sar_bootstrap sar_comparator

.PHONY: flow

# The sign-off hands the bench the extracted comparator. Here its
# schematic stands in, which has the same gates on lownoise.
flow:
	$(MAKE) -C $(ROOT) netlists
	mkdir -p $(WORK)
	cat $(CELLS:%=$(ROOT)/build/xschem/%.spice) $(ROOT)/spice/sar_cdac.spice > $(WORK)/cells.spice
	cd $(ROOT) && SIGNOFF_NETLIST=$(WORK)/cells.spice SIGNOFF_DIR=$(WORK) flow/logic_flow.sh
