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

# Keep two sites free beside every cell in global placement and one in
# detailed placement, so that neighbouring pins do not crowd the same
# tracks. Pin access then takes a tenth of the time, and the detailed
# router leaves fewer violations after its first pass.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Place without the timing-driven and routability-driven passes. At 32 MHz
# timing closes without them, and the padding keeps the routing open.
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# Skip the metrics reports of every stage, the repair on global-route
# parasitics and the IR drop analysis. run.sh reads none of them, and the
# final timing is checked on the extracted layout.
export SKIP_REPORT_METRICS = 1
export SKIP_INCREMENTAL_REPAIR = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Build the tree within the Liberty fanout limit of 8, and repair timing
# only after the port budgets have been moved onto it.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The clock tree synthesis builds the tree of the gated ring clock only
# when it is given the net by name, and that list replaces the flow's own
# arguments.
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
