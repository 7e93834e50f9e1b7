FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/cal_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/cal_ctrl.sdc

# TIMING CORNERS
# The kit has no Liberty at 1.62 V, 70 C or at 1.98 V, 0 C. Slow is timed at ss, 1.60 V, 100 C and
# fast at ff, 1.95 V, -40 C, the nearest views it offers. The fast view stops 30 mV short of 1.98 V.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The finish step reports slack over both corners at once, so this hook adds a report by corner.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
