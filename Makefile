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

.PHONY: all netlists cdac rtl layout merged rules python signoff crossings test plots clean

all: netlists cdac rtl layout merged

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

# The comparator's netlist carries its trim leaf
$(BUILD)/xschem/sar_comparator.spice: xschem/sar_comp_trim.sch

$(BUILD)/xschem:
	mkdir -p $@

# ------------------------------------------------------------------------
# Capacitor array, typed out by its generator
# ------------------------------------------------------------------------
cdac: $(BUILD)/spice/sar_cdac.spice

spice/sar_cdac.spice: spice/make_cdac.py
	$(PYTHON) spice/make_cdac.py > $@

# The array's schematic netlist with its bottom-plate drivers, whole, so
# that a deck or an LVS run needs no other file.
$(BUILD)/spice/sar_cdac.spice: spice/sar_cdac.spice $(BUILD)/xschem/sar_bp_logic.spice $(BUILD)/xschem/sar_bp_switch.spice
	mkdir -p $(dir $@)
	cat $^ > $@

# ------------------------------------------------------------------------
# Logic for d_cosim
# ------------------------------------------------------------------------
rtl:
	$(MAKE) -C rtl

# ------------------------------------------------------------------------
# Drawn cells from their Magic scripts
# ------------------------------------------------------------------------
layout:
	$(MAKE) -C layout

# The comparator's netlist for simulation, extracted as the sign-off's LVS
# does but with its 254 trim fingers merged into 14 devices (and the other
# parallel fingers likewise), which keeps the benches about nine times
# faster. signoff takes it through the cell's extracted key and matches it
# against the schematic.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MERGED  := sar_comparator

merged: $(MERGED:%=$(BUILD)/merged/%.spice)

$(BUILD)/merged/%.spice: layout $(BUILD)/xschem/%.spice
	rm -rf $(BUILD)/merged/$* && mkdir -p $(BUILD)/merged/$*
	cd $(BUILD)/merged/$* && printf '%s\n' \
	    'gds read ../../layout/$*.gds' 'load $*' 'select top cell' \
	    'extract do local' 'extract do aliases' 'extract all' \
	    'ext2spice lvs' 'ext2spice hierarchy off' 'ext2spice subcircuit top on' \
	    'ext2spice cthresh 0' 'ext2spice -o $*.magic.spice' 'quit -noprompt' \
	  | magic -dnull -noconsole -rcfile $(MAGICRC) > magic.log 2>&1
	@test -s $(BUILD)/merged/$*/$*.magic.spice || { echo "magic wrote no netlist for $*; see $(BUILD)/merged/$*/magic.log"; exit 1; }
	$(PYTHON) -m nyala_sar.extracted $(BUILD)/merged/$*/$*.magic.spice $(BUILD)/xschem/$*.spice $@

# The project's own LU.b and wide-metal spacing measurement of every drawn
# cell. signoff takes no command bench that reads no netlist, so CI runs
# this target as well.
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))

rules: layout
	@for cell in $(DRAWN); do \
	    echo "== $$cell"; \
	    $(PYTHON) layout/rule_check.py $(BUILD)/layout/$$cell.gds $$cell > $(BUILD)/layout_rules_$$cell.txt || exit 1; \
	    cat $(BUILD)/layout_rules_$$cell.txt; \
	    grep -q '^lu_b_violations = 0$$' $(BUILD)/layout_rules_$$cell.txt || exit 1; \
	    grep -q '^wide_metal_space_violations = 0$$' $(BUILD)/layout_rules_$$cell.txt || exit 1; \
	done

# ------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------
# Python packages that the post scripts and tests import
python: $(BUILD)/requirements.stamp

$(BUILD)/requirements.stamp: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all python
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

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
