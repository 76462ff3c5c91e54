# girth_ctrl on sky130hd

export GIRTH_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = girth_ctrl
export DESIGN_NICKNAME = girth_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(GIRTH_ROOT)/rtl/girth_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(GIRTH_ROOT)/flow/girth_ctrl.sdc

# repair at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Repair after the tree in POST_CTS_TCL instead, with the SDC read again on the built tree.
# The flow unsets SDC_FILE by then, so the script gets the path as GIRTH_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(GIRTH_ROOT)/flow/post_cts.tcl
export GIRTH_SDC = $(SDC_FILE)

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
