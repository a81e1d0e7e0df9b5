export DESIGN_NAME = vinlog_ctrl
export DESIGN_NICKNAME = vinlog_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(CTRL_ROOT)/rtl/vinlog_ctrl.sv
export SDC_FILE = $(CTRL_ROOT)/syn/vinlog_ctrl.sdc

# at 30% the detailed router left two violations in 64 stubborn-tile passes
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.45

# repair at the slow corner and at both fast ones (1.95 V at 100 C and at -40 C,
# the faster for many cells), with some hold margin; the names follow CORNERS in
# syn/vinlog_ctrl_flow.py
CTRL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast_hot fast_cold
export SLOW_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_HOT_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export FAST_COLD_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
