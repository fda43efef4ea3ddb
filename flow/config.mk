# Calibration controller through the stock ihp-sg13g2 flow

export CAL_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CAL_FLOW_DIR)/../rtl/cal_ctrl.sv
export SDC_FILE = $(CAL_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Both corners are repaired and timed. Without CORNERS only the typical library is read.
export CORNERS = slow fast

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# clock tree
# The Liberty fanout limit of 8 binds the tree too, so leaves take at most 8 sinks and the root
# gets buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.05

# hold delay cells
# t may change right after the clock pin at the fast corner and arrives late at the slow one, so
# its paths need about 0.1 ns of hold delay at little cost in setup. The largest delay cell gives
# 0.28 ns at the fast corner for 0.6 ns at the slow one, and with it the hold repair stalled short.
export DONT_USE_CELLS = sg13g2_dlygate4sd3_1

# routing
# The platform's tracks miss the cells' 0.48 by 0.42 um grid, which triples the routing time.
export MAKE_TRACKS = $(CAL_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CAL_FLOW_DIR)/fastroute.tcl

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
