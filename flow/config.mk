flow_dir := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(flow_dir)../rtl/ctrl.sv $(flow_dir)../rtl/clock_gate.sv)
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

# The clock tree is built from the clock gate's output alone, so that no
# buffer on clk follows the clock while en is low. The kit's fanout limit of
# 8 binds the tree too, so leaves take at most 8 sinks and the root is
# buffered every 100 um.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 -distance_between_buffers 100 -clk_nets clk_gated

# routing
export FASTROUTE_TCL = $(flow_dir)fastroute.tcl

# fill without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# timing at both corners
export POST_FINAL_REPORT_TCL = $(flow_dir)timing.tcl
