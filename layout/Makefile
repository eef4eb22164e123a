# Makefile ---------------------------------------------------------------
# Drawn cells from their Magic scripts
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
CELLS       := $(basename $(notdir $(wildcard $(ROOT)/layout/*.tcl)))
LAYOUT_GDS  := $(CELLS:%=$(LAYOUT_OUT)/%.gds)

.PHONY: layout layout-png layout-clean
.DELETE_ON_ERROR:

layout: $(LAYOUT_GDS)

# Magic carries on past a Tcl error, so a missing GDS is the failure sign;
# each script exits non-zero on its own DRC errors.
$(LAYOUT_OUT)/%.gds: $(ROOT)/layout/%.tcl
	mkdir -p $(LAYOUT_OUT)
	rm -f $@
	cd $(ROOT) && magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl \
	    < /dev/null > $(LAYOUT_OUT)/$*.log 2>&1
	@grep "Magic DRC errors" $(LAYOUT_OUT)/$*.log
	@test -s $@ || { echo "magic wrote no $@; see $(LAYOUT_OUT)/$*.log"; exit 1; }

layout-png: $(LAYOUT_GDS)
	cd $(ROOT) && for cell in $(CELLS); do $(PYTHON) layout/plot_layout.py $$cell || exit 1; done

layout-clean:
	rm -f $(CELLS:%=$(LAYOUT_OUT)/%.gds) $(CELLS:%=$(LAYOUT_OUT)/%.mag) $(CELLS:%=$(LAYOUT_OUT)/%.log)
