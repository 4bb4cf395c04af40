# Calibration logic on sg13g2_stdcell

export DESIGN_NAME     = calibration
export DESIGN_NICKNAME = calibration
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_FLOW_DESIGN)/calibration.sv
export SDC_FILE      = $(LOGIC_FLOW_DESIGN)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.65

# Repair both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# Keep leaf clusters at 8, since the Liberty fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
