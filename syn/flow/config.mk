export DESIGN_NAME = vinlog_ctrl
export DESIGN_NICKNAME = vinlog_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(CTRL_ROOT)/rtl/vinlog_ctrl.sv
export SDC_FILE = $(CTRL_ROOT)/syn/vinlog_ctrl.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45

# repair at both corners, with some hold margin
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
