export DESIGN_NAME     = calibration
export DESIGN_NICKNAME = calibration
export PLATFORM        = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/calibration.sv $(DESIGN_DIR)/../rtl/cal_compare.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The flow repairs only the corners that it loads, so both ends are given. The slow
# library is the cold one at 1.6 V, below the product's 1.7 V minimum. At this supply the
# cells are slower at -40 C than at 100 C.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6
export TNS_END_PERCENT  = 100

# REPORTS
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
