# Makefile ---------------------------------------------------------------
# Logic flow of sar_ctrl outside the sign-off
# ------------------------------------------------------------------------

ROOT  := $(abspath ..)
WORK  := $(ROOT)/build/flow_work
CELLS := sar_comp_latch sar_bootstrap sar_comparator

.PHONY: flow

# The sign-off hands the bench the extracted cells and the references.
# Here the cells' schematics stand in, which have the same gates on
# sar_ctrl's outputs and the same array for the activity run.
REFERENCES := SIGNOFF_VREFP=1.0 SIGNOFF_VREFN=0.2 SIGNOFF_VCM=0.6

flow:
	$(MAKE) -C $(ROOT) netlists cdac
	mkdir -p $(WORK)
	cat $(CELLS:%=$(ROOT)/build/xschem/%.spice) $(ROOT)/build/spice/sar_cdac.spice > $(WORK)/cells.spice
	cd $(ROOT) && $(REFERENCES) SIGNOFF_NETLIST=$(WORK)/cells.spice SIGNOFF_DIR=$(WORK) flow/logic_flow.sh
