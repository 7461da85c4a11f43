FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = tidal_logic
export DESIGN_NICKNAME = tidal_logic
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# floorplan and placement
export CORE_UTILIZATION = 50
export CORE_MARGIN = 20
export PLACE_DENSITY = 0.65
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# One access point a pin cuts pin access tenfold and the first routing pass fourfold on these
# cells. Detailed routing reuses the access points that global routing found.
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/access.tcl
export DETAILED_ROUTE_ARGS = -min_access_points 1 -no_pin_access -verbose 1

# the figures come from flow/report.tcl, so stage reports and drop analysis are left out
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
