# Fentherm build and verification

# bash, for pipefail in the targets that keep their printed figures
SHELL := /bin/bash

PDK ?= ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build
CELLS := ptat_core ota5t ring_bias ring_stage ring5
# Bench copies of a cell, netlisted beside it but never listed as a cell
BENCH_CELLS := ptat_core_loop
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice) $(BENCH_CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists schematics typ test unit corners pending resistors crossings numerics noise layout extract layout_plot model flow flow_plot datasheet
all: netlists cosim

netlists: $(NETLISTS)

# Generated schematics
# ptat_core, ring_bias and ring5 are written by their device tables in cells/*.tcl.
# ota5t is drawn by hand.
GENERATED := ptat_core ring_bias ring5
schematics:
	@for cell in $(GENERATED); do tclsh cells/$$cell.tcl || exit 1; done

# Schematic netlists
# xschem needs a HOME with an .xschem folder, or it may exit without a netlist.
# The kit's xschemrc adds XSCHEM_USER_LIBRARY_PATH to the symbol search, which is
# how ring5 finds the ring stage's symbol.
$(BUILD)/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(abspath cells) xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(@D)) -N $(@F) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat $(@D)/$*.log; echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# ring5's netlist carries the ring stage's subcircuit
$(BUILD)/xschem/ring5.spice: cells/ring_stage.sch cells/ring_stage.sym

include rtl/rtl.mk

# Controller through the stock ORFS flow, a few minutes
# The run empties build/flow first and prints violations, setup_slack_ns and hold_slack_ns.
flow:
	tclsh scripts/flow.tcl

# The committed picture of the routed controller, from the last make flow
flow_plot:
	$(PYTHON_EXE) layout/plot.py $(BUILD)/flow/results/ihp-sg13g2/fentherm_ctrl/base/6_final.gds doc/fentherm_ctrl_layout.png

# Drawn leaf cell
# Magic reads the script from the command line and would wait on the console after an error,
# so it gets no input, and a GDS that it did not write is missing rather than stale.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := $(BUILD)/layout/ptat_core.gds

UNITS := $(BUILD)/layout/ptat_core_units.spice

layout: $(LAYOUT) $(UNITS)

$(LAYOUT): layout/ptat_core.tcl layout/extblock.py
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/ptat_core.log 2>&1
	@test -s $@ || { cat $(@D)/ptat_core.log; echo "magic wrote no $@"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# The netlist that the whole-circuit benches simulate, with the drawn units merged
$(UNITS): $(LAYOUT) $(BUILD)/xschem/ptat_core.spice layout/merge_units.tcl
	signoff extract signoff/ptat_core.toml ptat_core > $(BUILD)/layout/extract.log 2>&1 || { cat $(BUILD)/layout/extract.log; exit 1; }
	tclsh layout/merge_units.tcl $(BUILD)/extracted/ptat_core.spice $@

# DRC, LVS and extraction of the drawn cell, then its own row on the extracted netlist
extract: $(LAYOUT) $(BUILD)/xschem/ptat_core.spice
	signoff run signoff/ptat_core.toml --only drc,lvs,pex,spec

# The committed picture of the layout
layout_plot: $(LAYOUT)
	$(PYTHON_EXE) layout/plot.py $(LAYOUT) doc/ptat_core_layout.png

# Whole circuit at 27 C, 128-cycle window, controller in d_cosim
typ: netlists cosim layout
	signoff sim signoff/fentherm.toml conversion --corner tt

# Real-number model fitted from the block runs at tt, its conversion sweep and its
# agreement with the transistors, about six minutes of CPU
model: netlists layout
	signoff sim signoff/fentherm.toml model --corner tt

# Trim residual with each resistor type, about 30 minutes of CPU a corner
# The bench rewrites the schematic's resistor units by name, so it needs --schematic.
resistors: netlists
	signoff sim signoff/fentherm.toml resistors --corner tt,slow_cold,fast_hot -j 3 --schematic --out $(BUILD)/resistors

# Measurement script cases
unit:
	tclsh tests/all.tcl

# Every configuration at every corner
corners: netlists cosim layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Crossings of the ranges, once outside CI
# The printed figures stay in build/crossings.txt, beside the emptied run folder.
CROSSING_CORNERS := slow_cold_high,fast_hot_low,fast_wcs,slow_bcs
crossings: netlists layout
	@mkdir -p $(BUILD)
	@set -o pipefail; signoff sim crossings/fentherm_crossings.toml fref loop ptat_loop startup \
	    --corner $(CROSSING_CORNERS) -j 3 --out $(BUILD)/crossings 2>&1 | tee $(BUILD)/crossings.txt

# Numerical error of the ratio figures at slow_cold, once outside CI
# Each bench runs as in CI and again at half the step limit and a tenth of the
# tolerance (numerics/fentherm_numerics.toml). The figures stay in build/numerics.txt.
numerics: netlists layout
	@mkdir -p $(BUILD)
	@set -o pipefail; signoff sim numerics/fentherm_numerics.toml trim trim_fine supply supply_fine ring_sweep ring_sweep_fine \
	    --corner slow_cold -j 6 --out $(BUILD)/numerics 2>&1 | tee $(BUILD)/numerics.txt

# Noise estimate from .noise of the generators and ring stages, outside CI
# The schematic keeps the device names that the contributors are reported by.
noise: netlists
	@mkdir -p $(BUILD)
	@set -o pipefail; signoff sim signoff/fentherm.toml noise --corner tt,slow_cold,fast_hot -j 2 --schematic \
	    --out $(BUILD)/noise 2>&1 | tee $(BUILD)/noise.txt

# Datasheet from the last signoff run of every configuration
datasheet:
	@for config in $(CONFIGS); do folder=$(BUILD)/signoff/$$(basename $$config .toml); \
	    test -d $$folder/spec || { echo "no signoff run in $$folder; make test writes it"; exit 1; }; done
	tclsh scripts/datasheet.tcl $(BUILD)/signoff

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' | sed 's/^/  /'

# The README's test command
test: netlists cosim layout
	$(MAKE) -s unit
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) -s pending; exit $$status
