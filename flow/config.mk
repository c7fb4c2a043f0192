# esparl_ctrl on sky130hd through OpenROAD-flow-scripts (flow/run.sh)
export DESIGN_NAME     = esparl_ctrl
export DESIGN_NICKNAME = esparl_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export SDC_FILE      = $(DESIGN_DIR)/esparl_ctrl.sdc

# synthesis
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# The stock flow repairs only the corners that it is given. It gets the slow and fast corners
# that bind setup and hold on this design, and flow/run.sh then signs off all four Liberty
# files that bound the specification's range. The kit has no Liberty at 1.71 V, 1.89 V or 125 C.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
SIGNOFF_CORNERS = ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95

# DIVCLK's bound at each corner, and the one that the flow repairs at. The flow sets DESIGN_DIR
# only after it reads this file, so the path comes from MAKEFILE_LIST.
include $(dir $(lastword $(MAKEFILE_LIST)))divclk_bounds.mk
export ESPARL_DIVCLK_NS = $(DIVCLK_NS_REPAIR)

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# repair
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# one thread, like every other run of the sign-off
export NUM_CORES = 1
