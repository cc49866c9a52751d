# Fentherm build and verification

PDK ?= ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build
CELLS := ptat_core ota5t ring_bias ring5
# Bench copies of a cell, netlisted beside it but never listed as a cell
BENCH_CELLS := ptat_core_loop
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice) $(BENCH_CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists schematics typ test unit corners pending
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
$(BUILD)/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(@D)) -N $(@F) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat $(@D)/$*.log; echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

include rtl/rtl.mk

# Whole circuit at 27 C, 128-cycle window, controller in d_cosim
typ: netlists cosim
	signoff sim signoff/fentherm.toml conversion --corner tt

# Measurement script cases
unit:
	tclsh tests/all.tcl

# Every configuration at every corner
corners: netlists cosim
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' | sed 's/^/  /'

# The README's test command
test: netlists cosim
	$(MAKE) -s unit
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) -s pending; exit $$status
