export DESIGN_NAME     = baira_sar
export DESIGN_NICKNAME = baira_sar
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(BAIRA_ROOT)/rtl/baira_sar.sv
export SDC_FILE           = $(BAIRA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.7

# repair both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# the liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# the platform's tracks miss the cell grid
export MAKE_TRACKS   = $(BAIRA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(BAIRA_ROOT)/flow/fastroute.tcl

# fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1
