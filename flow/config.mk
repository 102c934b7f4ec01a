# JURAM sequencer on the stock flow

export DESIGN_NAME = juram_seq
export DESIGN_NICKNAME = juram_seq
export PLATFORM = ihp-sg13g2

SEQUENCER_FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(SEQUENCER_FLOW_DIR)/juram_seq.sv
export SDC_FILE = $(SEQUENCER_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan and placement
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# tracks on the cells' grid, lighter layer adjustment
export MAKE_TRACKS = $(SEQUENCER_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW_DIR)/fastroute.tcl

# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill goes in after detailed routing, where decap cells leave violations, so only fillers go in.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
