# Guapix build and checks

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := bias_ref bias_dist comparator second_stage latch_bank
NETLISTS := $(CELLS:%=build/cells/%.spice) build/cells/trip_buffer.spice

.PHONY: all netlists rtl check test signoff channel mismatch crossings clean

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

# The trip buffer alone under a name of its own, for the column-equivalent
# pixel and the bank's supply bench, because a drawn bank holds no latch_trip.
build/cells/trip_buffer.spice: build/cells/latch_trip.spice
	sed -e 's/^\.subckt latch_trip /.subckt trip_buffer /' $< > $@
	@grep -q '^\.subckt trip_buffer ' $@ || { echo "no subcircuit trip_buffer in $@"; rm -f $@; exit 1; }

rtl: build/rtl/channel_schedule.vvp

# compile the sequencer and counter that write the channel bench's schedule
build/rtl/channel_schedule.vvp: tb/channel_schedule.sv rtl/sequencer.sv rtl/gray_counter.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

test:
	$(PYTHON) -m pytest -q tests

# every sign-off configuration, the locked limits files aside
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIDE_CONFIGS := $(filter-out signoff/guapix.toml,$(CONFIGS))

# Run the block configurations beside guapix.toml, printing their output once
# each has ended. They keep the normal priority, because at nice 19 their DRC
# runs got 2 % of a core under the channel runs and could pass signoff's
# time-outs.
signoff: all layout
	@mkdir -p build/signoff; status=0; pids=""; \
	for config in $(SIDE_CONFIGS); do name=$$(basename $$config .toml); \
	  signoff run $$config > build/signoff/$$name.run.log 2>&1 & pids="$$pids $$!:$$name"; done; \
	echo "== signoff run signoff/guapix.toml"; signoff run signoff/guapix.toml || status=1; \
	for entry in $$pids; do name=$${entry#*:}; wait $${entry%%:*} || status=1; \
	  echo "== signoff run signoff/$$name.toml"; cat build/signoff/$$name.run.log; done; \
	exit $$status

# the test command
check: all test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# the main job: one conversion at tt
channel: all layout
	signoff sim bench/conversion.toml conversion --corner tt --samples 0 --at step_mv=150

# one conversion at ff_hot and 270 mV with reltol at 1e-5, against the channel row's figure
.PHONY: channel-reltol

channel-reltol: all layout
	signoff sim bench/conversion.toml conversion_reltol --corner ff_hot --samples 0 --at step_mv=270 --out build/signoff/channel_reltol

# one conversion at tt and 30 mV with the other 399 pixels as full pixels, banks included
.PHONY: real-column

real-column: all layout
	signoff sim bench/conversion.toml conversion_real_column --corner tt --samples 0 --at step_mv=30 --out build/signoff/real_column

# the channel at tt with three fixed mismatch seeds
mismatch: all layout
	signoff sim bench/conversion.toml conversion --corner tt --samples 3 -j 3 --out build/signoff/mismatch

# each block's shortest bench at the crossings of the supply, temperature and
# passive ranges, each at its own crossing's temperature
CROSSINGS := ss_cold_fastpass:0 ff_hot_low:70 ff_cold_high:0 tt_reswcs_capbcs:27 tt_resbcs_capwcs:27
CROSSING_BENCHES := startup tail headroom az_loop latch_pattern noise

crossings: all layout
	@for pair in $(CROSSINGS); do corner=$${pair%%:*}; temp=$${pair##*:}; \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "== $$bench at $$corner, $$temp C"; \
	    signoff sim bench/crossings.toml $$bench --corner $$corner --samples 0 --at temp=$$temp \
	      --out build/signoff/crossings/$$corner.$$bench || echo "== $$bench at $$corner did not finish"; \
	  done; done

clean:
	rm -rf build

# Pixel core layout

PYTHON_EXE ?= $(PYTHON)
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS := $(addprefix build/layout/,comparator.gds second_stage.gds pixel_core.gds latch_bank.gds \
  bias_ref.gds bias_dist.gds pixel.gds)

.PHONY: layout picture

layout: $(LAYOUT_GDS)

# Draw one script's cells in batch Magic in a folder of their own, because the
# kit's device generators name their cells alike in every script.
define draw
	rm -rf build/layout/$(1) && mkdir -p build/layout/$(1)
	LAYOUT_OUT=build/layout/$(1) magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(1).tcl < /dev/null
	@for cell in $(2); do \
	  test -s build/layout/$(1)/$$cell.gds || { echo "Magic wrote no $$cell.gds"; exit 1; }; \
	  cp build/layout/$(1)/$$cell.gds build/layout/; done
endef

$(addprefix build/layout/,comparator.gds second_stage.gds pixel_core.gds) &: layout/pixel_core.tcl layout/draw.tcl
	$(call draw,pixel_core,comparator second_stage pixel_core)

build/layout/latch_bank.gds: layout/latch_bank.tcl layout/draw.tcl
	$(call draw,latch_bank,latch_bank)

# Magic writes rppd without its EXTBlock, so add it to the reference's GDS
build/layout/bias_ref.gds build/layout/bias_dist.gds &: layout/bias.tcl layout/draw.tcl layout/extblock.py
	$(call draw,bias,bias_ref bias_dist)
	$(PYTHON_EXE) layout/extblock.py build/layout/bias_ref.gds

# place the whole pixel for its pitch and the runs between its leaves
build/layout/pixel.gds: build/layout/pixel_core.gds build/layout/latch_bank.gds layout/pixel.py
	$(PYTHON_EXE) layout/pixel.py build/layout/pixel_core.gds build/layout/latch_bank.gds $@

# render the drawn pixel for the documents
picture: build/layout/pixel.gds
	$(PYTHON_EXE) layout/render.py build/layout/pixel.gds doc/pixel.png 500 800
	$(PYTHON_EXE) layout/render.py build/layout/pixel_core.gds doc/pixel_core.png

# the .noise estimate against 30 seeded transient conversions at tt, on the drawn blocks
.PHONY: noise-transient

noise-transient: all layout
	signoff sim bench/noise_transient.toml noise_transient --corner tt --samples 0 --out build/signoff/noise_transient

# one latch bank's supply charge per count edge and its idle current, which
# the column-equivalent pixel's bank_supply source carries
.PHONY: bank-supply

bank-supply: all layout
	signoff sim bench/characterise.toml bank_supply --corner tt,ff_hot --samples 0 --out build/signoff/bank_supply

# the OpenROAD flow of the sequencer, read-out and Gray counter, as the flow bench runs it
.PHONY: flow linearity plots

flow: all
	signoff sim signoff/guapix.toml flow --out build/signoff/flow

# the model's records too long for CI, from the model bench's inputs at every corner
linearity: all layout
	$(PYTHON) -m guapix.linearity

# the datasheet's plots
plots: all layout
	$(PYTHON) -m guapix.plots
