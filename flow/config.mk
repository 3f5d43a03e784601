# zebdualrate_output through the stock ORFS flow on ihp-sg13g2
FLOW_DIR  := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
LOGIC_DIR := $(abspath $(FLOW_DIR)/../logic)

export DESIGN_NAME     = zebdualrate_output
export DESIGN_NICKNAME = zebdualrate_output
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(LOGIC_DIR)/*.sv))
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# timing corners
# The stock flow repairs one corner unless it is given both.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.6

# clock tree
# Liberty's fanout limit of 8 binds the tree too, and the root needs a buffer distance.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
# The platform's tracks miss the standard cells' grid, so we give our own.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill
# No decap cells in the fill, which comes after detailed routing. Decaps are clean only
# when they are placed before it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
