# Makefile ---------------------------------------------------------------
# Nyala-SAR build, sign-off and tests
# ------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

PYTHON ?= python3
BUILD  := build

LEAVES    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS  := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists cdac rtl layout rules python signoff crossings test plots clean

all: netlists cdac rtl layout

# ------------------------------------------------------------------------
# Leaf netlists from xschem
# ------------------------------------------------------------------------
netlists: $(NETLISTS)

# Parallel xschem runs can exit with no netlist, so keep the undo buffer in memory.
$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) | $(BUILD)/xschem
	mkdir -p $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(BUILD)/xschem -N $*.spice $< > $(BUILD)/xschem/$*.xschem.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "xschem gave no subcircuit for $*"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "missing symbol in $*"; exit 1; }

$(BUILD)/xschem:
	mkdir -p $@

# ------------------------------------------------------------------------
# Capacitor array, typed out by its generator
# ------------------------------------------------------------------------
cdac: spice/sar_cdac.spice

spice/sar_cdac.spice: spice/make_cdac.py
	$(PYTHON) spice/make_cdac.py > $@

# ------------------------------------------------------------------------
# Logic for d_cosim
# ------------------------------------------------------------------------
rtl:
	$(MAKE) -C rtl

# ------------------------------------------------------------------------
# Comparator layout from its Magic script
# ------------------------------------------------------------------------
layout:
	$(MAKE) -C layout

# The project's own LU.b and wide-metal spacing measurement. signoff takes
# no command bench that reads no netlist, so CI runs this target as well.
rules: layout
	$(PYTHON) layout/rule_check.py $(BUILD)/layout/sar_comparator.gds sar_comparator > $(BUILD)/layout_rules.txt
	cat $(BUILD)/layout_rules.txt
	grep -q '^lu_b_violations = 0$$' $(BUILD)/layout_rules.txt
	grep -q '^wide_metal_space_violations = 0$$' $(BUILD)/layout_rules.txt

# ------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------
# Python packages that the post scripts and tests import
python: $(BUILD)/requirements.stamp

$(BUILD)/requirements.stamp: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

signoff: all python
	signoff run signoff/nyala_sar.toml
	signoff run signoff/sar_comparator.toml

# Corner crossings, outside CI; the table in doc/crossings.rst is copied
# from its output.
crossings: all python
	signoff run benches/crossings.toml | tee $(BUILD)/crossings.txt

test: python
	$(PYTHON) -m pytest -q tests

# Datasheet plots from the last sign-off run's output; the committed PNGs
# in doc/ come from the CI run named in the datasheet.
plots: python
	$(PYTHON) doc/make_plots.py $(BUILD)/signoff/nyala_sar

clean:
	rm -rf $(BUILD)
