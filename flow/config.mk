export DESIGN_NAME     = hakea_ctrl
export DESIGN_NICKNAME = hakea_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/hakea_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60
export MAKE_TRACKS       = $(PROJECT_ROOT)/flow/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too, so clusters stay at 8 sinks.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export CTS_CLUSTER_DIAMETER   = 100
export CTS_BUF_LIST           = sg13g2_buf_8
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl

# OUTPUTS
# The outputs drive the decoder and the supply block inside the macro, so they leave straight from their registers.
export BUFFER_PORTS_ARGS = -inputs

# ROUTING
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
export OR_SEED       = 1

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
