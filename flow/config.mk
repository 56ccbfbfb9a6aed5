#------------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the calibration logic
#------------------------------------------------------------------------------

# LLANO_ROOT is exported by flow/flow.tcl

export DESIGN_NAME            = llano_calibration
export DESIGN_NICKNAME        = llano_calibration
export PLATFORM               = sky130hd

export VERILOG_FILES          = $(LLANO_ROOT)/logic/llano_calibration.sv
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(LLANO_ROOT)/flow/llano_calibration.sdc

# The SDC names REF first, and the flow would hand its period to abc.
export ABC_CLOCK_PERIOD_IN_PS = 4500

# The platform's adder map gives the PRE counter a ripple carry of half
# adders, which misses 4.5 ns at the slow corner. abc builds a faster one.
export ADDER_MAP_FILE         :=

#------------------------------------------------------------------------------
# Corners
#------------------------------------------------------------------------------

LIBERTY_DIR                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES         = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

#------------------------------------------------------------------------------
# Floorplan, repair and routing
#------------------------------------------------------------------------------

export CORE_UTILIZATION       = 40
export CORE_MARGIN            = 2
export PLACE_DENSITY          = 0.60
export TNS_END_PERCENT        = 100
export SETUP_SLACK_MARGIN     = 0.1
export HOLD_SLACK_MARGIN      = 0.1

# Global routing has already found the pin access points, and finding them
# again takes a minute on this small block.
export DETAILED_ROUTE_ARGS    = -no_pin_access -droute_end_iter 64 -drc_report_iter_step 5 -verbose 1
