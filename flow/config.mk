export DESIGN_NAME = devrix_ctrl
export DESIGN_NICKNAME = devrix_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(DEVRIX_ROOT)/rtl/devrix_ctrl.sv
export SDC_FILE = $(DEVRIX_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing at both ends of the kit's corners, repaired at both
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export POST_FINAL_REPORT_TCL = $(DEVRIX_ROOT)/flow/corner_slack.tcl

# a 10 um ring between core and pins keeps the grid's via stacks clear of the met3 pins
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.6
