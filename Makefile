# ------------------------------------------------------------------------------
# Makefile    Build, test and run the Bulvane PLL
# ------------------------------------------------------------------------------

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export XSCHEM_USER_LIBRARY_PATH := $(CURDIR)/cells

SHELL      := /bin/bash
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD      := build
CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS   := $(CELLS:%=$(BUILD)/cells/%.spice)
RTL        := $(wildcard rtl/*.sv)
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists rtl layout logic test unit signoff loop phasesel-sweep fine-carry plots layout-plot clean

all: netlists rtl layout

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------
# xschem runs started together can exit with no netlist unless undo is kept in
# memory, and it needs its own folder under HOME, which may be empty in CI.

netlists: $(NETLISTS)

$(BUILD)/cells/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/$(@D) --netlist_filename $(@F) $< > $(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; echo "no netlist for $*"; exit 1; }

# A parent's netlist holds copies of its children's subcircuits, so it
# depends on their netlists, which carries a change of any cell below it up
# through every level.
children = $(filter $(CELLS),$(shell sed -n 's/^C {\([^/}]*\)\.sym}.*/\1/p' cells/$(1).sch))

$(foreach cell,$(CELLS),$(eval $(BUILD)/cells/$(cell).spice: \
    $(patsubst %,$(BUILD)/cells/%.spice,$(call children,$(cell)))))

# ------------------------------------------------------------------------------
# Drawn prescaler
# ------------------------------------------------------------------------------
# Magic runs the top script, which sources one script a cell, in a folder of
# its own. Magic writes rppd without EXTBlock, which extblock.py adds to the
# GDS that the checks read.

PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_GDS := $(BUILD)/gds/prescaler_core.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): $(wildcard layout/*.tcl) layout/extblock.py
	rm -rf $(BUILD)/layout
	@mkdir -p $(BUILD)/layout $(@D)
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/prescaler_core.tcl < /dev/null > magic.log 2>&1
	@test -s $(BUILD)/layout/prescaler_core.gds || \
	    { tail -n 30 $(BUILD)/layout/magic.log; echo "layout: Magic wrote no prescaler_core.gds"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $(BUILD)/layout/prescaler_core.gds $@

layout-plot: $(LAYOUT_GDS)
	$(PYTHON_EXE) scripts/plot_layout.py $< doc/prescaler_layout.png 900

# ------------------------------------------------------------------------------
# Control logic for d_cosim
# ------------------------------------------------------------------------------

# d_cosim loads the compiled image through ivlng.so and ivlng.vpi, which must
# sit beside ngspice's code models. Only the wrapper carries a timescale, and
# the design files inherit it, so that warning is turned off.

NGSPICE_LIB := $(abspath $(dir $(shell command -v ngspice))../lib/ngspice)

rtl: $(BUILD)/rtl/ctrl_cosim.vvp $(BUILD)/rtl/monitor_cosim.vvp

$(BUILD)/rtl/ctrl_cosim.vvp: $(RTL)
	@mkdir -p $(@D)
	@for library in ivlng.so ivlng.vpi; do \
	    test -f $(NGSPICE_LIB)/$$library || \
	        { echo "$$library not found in $(NGSPICE_LIB)"; exit 1; }; \
	done
	iverilog -g2012 -Wall -Wno-timescale -s ctrl_cosim -o $@ $(RTL)

# The monitor bench runs the monitor counter alone, through its own wrapper
$(BUILD)/rtl/monitor_cosim.vvp: rtl/monitor_cosim.sv rtl/monitor_counter.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s monitor_cosim -o $@ $^

# Logic bench around the loop model and the reset test (cocotb on Icarus),
# the same run that signoff makes of bench logic
logic:
	python3 benches/logic.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all unit signoff

unit: netlists
	tclsh tests/run.tcl

signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# ------------------------------------------------------------------------------
# Longer runs, recorded under doc/
# ------------------------------------------------------------------------------

# The run has a folder of its own, which signoff empties first, so the plot
# can only read the history of this run.

loop: all
	set -o pipefail; \
	signoff sim signoff/bulvane.toml loop_full --corner tt --out $(BUILD)/loop_full \
	    | tee $(BUILD)/loop_full_tt.log
	history=$$(find $(BUILD)/loop_full -name history.txt); \
	test $$(echo "$$history" | grep -c .) -eq 1 || { echo "loop: expected one history.txt in $(BUILD)/loop_full"; exit 1; }; \
	python3 scripts/plot_lock.py $$history \
	    doc/lock_transient_tt.png "Transistor loop at tt, 30 ps start error (schematic)"

phasesel-sweep: all
	tclsh benches/phasesel_sweep.tcl doc/phasesel_sweep.txt

fine-carry: all
	tclsh benches/fine_carry.tcl doc/fine_carry.txt

# The shortest bench of each block at the crossings of the corner ranges.
# BENCHES picks some of them, and the record is written from every run made
# into CROSSINGS_BUILD. The benches on the drawn prescaler core keep a record
# of their own:
#   make crossings BENCHES="osc prescaler" CROSSINGS_RECORD=doc/crossings_drawn.txt \
#       CROSSINGS_BUILD=build/crossings_drawn
CROSSINGS_JOBS   ?= 1
CROSSINGS_RECORD ?= doc/crossings.txt
CROSSINGS_BUILD  ?= $(BUILD)/crossings

.PHONY: crossings

crossings: all
	CROSSINGS_JOBS=$(CROSSINGS_JOBS) CROSSINGS_BUILD=$(CROSSINGS_BUILD) \
	    tclsh benches/crossings.tcl $(CROSSINGS_RECORD) $(BENCHES)

clean:
	rm -rf $(BUILD)
