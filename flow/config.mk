# Controller place and route on the stock ORFS ihp-sg13g2 platform
FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = bdc_ctrl
export DESIGN_NICKNAME = bdc_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/bdc_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/bdc_ctrl.sdc

# kit Liberty, both corners repaired
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
# The platform's 17.5 um leaves its outer TopMetal ring about 1 um from the die edge, and the
# ring's via stacks then sit too close to the Metal3 pins on the east and west edges. The
# router cleared that spacing error only after 17 iterations, so the die gets 2.5 um more.
export CORE_MARGIN       = 20

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# routing grid and fill
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
