# lane_logic on the kit's stock flow
FLOW_INPUTS := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = lane_logic
export DESIGN_NICKNAME = lane_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(FLOW_INPUTS)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_INPUTS)/constraint.sdc

# Synthesis would take the first period in the SDC, REFCLK's, so it gets CLK250's.
export ABC_CLOCK_PERIOD_IN_PS = 4000

# SDC_FILE is unset by the time the clock tree is built, so the hook reads this name instead
export LANE_SDC = $(FLOW_INPUTS)/constraint.sdc

# repair at both library corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# A free site either side of each cell leaves the router room for the Metal2 pin accesses.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree, with propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_INPUTS)/post_cts.tcl

# tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_INPUTS)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_INPUTS)/fastroute.tcl

# filler cells only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
