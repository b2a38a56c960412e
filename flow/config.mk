# Calibration logic on sky130hd

export DESIGN_NAME = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cal_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# leave room between the pins and the core ring
export DIE_AREA = 0 0 110 110
export CORE_AREA = 12 12 98 98
export PLACE_DENSITY = 0.5
export HOLD_SLACK_MARGIN = 0.1

# repair and time both library corners the IP's supply range spans
export LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
