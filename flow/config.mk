# Calibration logic on the stock flow

export DESIGN_NAME = snica_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SNICA_ROOT)/rtl/snica_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SNICA_ROOT)/flow/constraint.sdc

# time both ends of the supply and temperature range
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, which the platform's miss
export MAKE_TRACKS = $(SNICA_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(SNICA_ROOT)/flow/fastroute.tcl

# No decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
