# =============================================================================
#  config.mk                     calibration FSM on sg13g2_stdcell
# =============================================================================

FSM_DIR  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FSM_ROOT := $(abspath $(FSM_DIR)/../..)
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Design
export DESIGN_NAME        = lr_cal_fsm
export DESIGN_NICKNAME    = lr_cal_fsm
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FSM_ROOT)/rtl/lr_cal_fsm.sv
export SYNTH_HDL_FRONTEND = slang
# The phase keeps its binary code, as in the gate netlist that is simulated.
export SYNTH_ARGS         = -nofsm
export SDC_FILE           = $(FSM_DIR)/constraint.sdc

# The flow unsets SDC_FILE after the floorplan, so the step after the clock
# tree reads the constraints under a name of its own.
export FSM_SDC_FILE = $(FSM_DIR)/constraint.sdc

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FSM_DIR)/make_tracks.tcl

# Clock tree
# The Liberty fanout limit of 8 holds on the clock net too, so leaf clusters
# stay at 8 sinks and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FSM_DIR)/post_cts.tcl

# Timing repair
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# Routing
# Decap cells are left out of the fillers, which go in before detailed routing.
export FASTROUTE_TCL        = $(FSM_DIR)/fastroute.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FSM_DIR)/pre_route.tcl
