# ORFS design configuration of the calibration SAR on sky130hd

export DESIGN_NAME = ovarc_cal
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(OVARC_ROOT)/rtl/ovarc_cal.sv
export SDC_FILE           = $(OVARC_ROOT)/flow/ovarc_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast repair
LIBERTY_DIR           = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.6
