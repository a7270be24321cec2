# Guapix build and checks

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := bias_ref bias_dist comparator second_stage latch_bank
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists rtl check test signoff channel clean

all: netlists rtl

netlists: $(NETLISTS)

# netlist one schematic as a subcircuit
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; rm -f $@; exit 1; }

# the bank's sub-schematics are netlisted into its file
build/cells/latch_bank.spice: $(wildcard cells/latch_*.sch cells/latch_*.sym)

rtl: build/rtl/gray_counter.vvp

# compile the count bus for d_cosim
build/rtl/gray_counter.vvp: rtl/gray_counter.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/guapix.toml

# the test command
check: all test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# the main job: one channel run at tt
channel: all
	signoff sim signoff/guapix.toml channel --corner tt --at step_mv=150

clean:
	rm -rf build
