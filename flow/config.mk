# ------------------------------------------------------------------------------------------
# config.mk  OpenROAD-flow-scripts settings of cal_ctrl on sg13g2
# ------------------------------------------------------------------------------------------
# Used as DESIGN_CONFIG (an absolute path) by flow/run.py; outputs go under WORK_HOME.
CAL_CTRL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM        = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(abspath $(CAL_CTRL_FLOW)/../rtl/cal_ctrl.sv)
export SDC_FILE           = $(CAL_CTRL_FLOW)/constraint.sdc
# SDC_FILE is unset at CTS: the post-CTS hook reads this one
export CAL_CTRL_SDC       = $(CAL_CTRL_FLOW)/constraint.sdc

# Both Liberty corners in every repair
export CORNERS = slow fast

# Floorplan: a small block inside the power ring
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Tracks on the cells' grid (site 0.48 x 3.78 um)
export MAKE_TRACKS   = $(CAL_CTRL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(CAL_CTRL_FLOW)/fastroute.tcl

# Clock tree: Liberty's fanout limit of 8 binds it too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair at CTS with the tree built, both corners
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CAL_CTRL_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# Fillers without decaps, placed before detailed routing
export FILL_CELLS              = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL    = $(CAL_CTRL_FLOW)/pre_route.tcl

export NUM_CORES = 2
