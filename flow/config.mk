FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# DESIGN
export DESIGN_NAME = trim_controller
export DESIGN_NICKNAME = trim_controller
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/trim_controller.sv
export VERILOG_TOP_PARAMS = TARGET 1024
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The built-in Verilog reader stops at the function that returns a conditional.
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# The kit's Liberty allows a fanout of 8, which binds the tree too. Clusters of 8 keep
# the leaves within it, and a buffer every 40 um gives the root its own stage on a die
# this small, where the default tree hangs all sixteen leaf buffers on the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40

# ROUTING AND FILL
# Fill runs after detailed routing, where decap cells are not clean, so it places
# filler cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 7
