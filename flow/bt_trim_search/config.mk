# ---------------------------------------------------------------------------
# config.mk  stock sky130hd flow settings of the trim search
# ---------------------------------------------------------------------------
BT_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BT_ROOT := $(abspath $(BT_FLOW)/../..)
BT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME        = bt_trim_search
export DESIGN_NICKNAME    = bt_trim_search
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(BT_ROOT)/rtl/bt_trim_search.sv
export SDC_FILE           = $(BT_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, the ones that sign-off times sky130hd at
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(BT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(BT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and repair
export CORE_UTILIZATION  = 35
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# The machine is shared, so the flow is held to two threads.
export NUM_CORES = 2
