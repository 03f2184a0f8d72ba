#-------------------------------------------------------------------------------
# config.mk  sequencer through the stock OpenROAD flow on sky130hd
#-------------------------------------------------------------------------------
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = revramp_logic
export DESIGN_NICKNAME    = revramp_logic
export PLATFORM           = sky130hd

#---------------------------------------- sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/revramp_logic.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/revramp_logic.sdc

# The stock flow reads the period for ABC only from a literal in the SDC, and
# this SDC's is a variable, so it is given here in ps.
export ABC_CLOCK_PERIOD_IN_PS = 166667

#---------------------------------------- corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

#---------------------------------------- floorplan
export DIE_AREA           = 0 0 110 110
export CORE_AREA          = 10 10 100 100
export PLACE_DENSITY      = 0.50

#---------------------------------------- repair
export HOLD_SLACK_MARGIN  = 0.2

#---------------------------------------- reports
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corners.tcl
