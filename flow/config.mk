# SAR controller on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = sar_controller
export PLATFORM = ihp-sg13g2

# sources and constraints
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sar_controller.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the hook there
# reads the constraints under this name.
export CONTROLLER_SDC = $(FLOW_DIR)/sar_controller.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Size the die from the cell area, so that it grows with the logic.
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Build the tree within the Liberty fanout limit of 8, and repair timing
# only after the port budgets have been moved onto it.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree of the gated ring clock is built only when the clock tree
# synthesis is given its net by name, which replaces the flow's own list
# of arguments.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -clk_nets {clk ring_clock}
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pre_global_route.tcl
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -min_access_points 1

# Fill with filler cells only, because decap cells put in after detailed
# routing break the routing rules.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
