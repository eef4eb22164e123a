# Makefile ---------------------------------------------------------------
# Comparator layout from its Magic script
# ------------------------------------------------------------------------

# Paths hold whether this file runs under make -C layout or is included
# from the project's root.
LAYOUT_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
ROOT       := $(abspath $(LAYOUT_DIR)/..)

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

PYTHON      ?= python3
MAGICRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_OUT  := $(ROOT)/build/layout
LAYOUT_GDS  := $(LAYOUT_OUT)/sar_comparator.gds
LAYOUT_PNG  := $(ROOT)/doc/sar_comparator_layout.png

.PHONY: layout layout-png layout-clean
.DELETE_ON_ERROR:

layout: $(LAYOUT_GDS)

# Magic carries on past a Tcl error, so a missing GDS is the failure sign;
# the script exits non-zero on its own DRC errors.
$(LAYOUT_GDS): $(ROOT)/layout/sar_comparator.tcl
	mkdir -p $(LAYOUT_OUT)
	rm -f $@
	cd $(ROOT) && magic -dnull -noconsole -rcfile $(MAGICRC) layout/sar_comparator.tcl \
	    < /dev/null > $(LAYOUT_OUT)/sar_comparator.log 2>&1
	@grep "Magic DRC errors" $(LAYOUT_OUT)/sar_comparator.log
	@test -s $@ || { echo "magic wrote no $@; see $(LAYOUT_OUT)/sar_comparator.log"; exit 1; }

layout-png: $(LAYOUT_GDS)
	cd $(ROOT) && $(PYTHON) layout/plot_layout.py

layout-clean:
	rm -f $(LAYOUT_OUT)/sar_comparator.gds $(LAYOUT_OUT)/sar_comparator.mag $(LAYOUT_OUT)/sar_comparator.log
