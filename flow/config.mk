# Conversion logic on the stock flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME = conversion_logic
export DESIGN_NICKNAME = guapix
export PLATFORM = ihp-sg13g2

# read the SystemVerilog with Yosys's own slang front end
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(RTL_DIR)/conversion_logic.sv $(RTL_DIR)/sequencer.sv \
                       $(RTL_DIR)/gray_counter.sv $(RTL_DIR)/readout.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# keep the flow to two threads beside the simulations
export NUM_CORES ?= 2

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# repair at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# clock tree
# The kit's cells allow a fanout of 8, which binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing grid
# The platform's tracks miss the cells' grid, so the tracks are made again on
# the cells' pitches and the layers' capacity is cut to 0.3.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill because they come out unclean when
# they are placed after detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
