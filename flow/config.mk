flow_dir := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(flow_dir)../rtl/ctrl.sv)
export SDC_FILE = $(flow_dir)ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# The platform's tracks are off the cells' pin grid, so they are redefined.
export MAKE_TRACKS = $(flow_dir)tracks.tcl

# The kit's fanout limit of 8 binds the clock tree too, so leaves take at most
# 8 sinks and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(flow_dir)fastroute.tcl

# fill without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# timing at both corners
export POST_FINAL_REPORT_TCL = $(flow_dir)timing.tcl
