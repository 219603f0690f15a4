here := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
liberty := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = raklim_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(here)/../rtl/raklim_cal.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(here)/constraint.sdc

# the flow unsets SDC_FILE before cts, so the hook finds the constraints here
export RAKLIM_SDC = $(here)/constraint.sdc

# floorplan
# 45% and 60% routed clean too, but 60% left hold under the margin at the fast corner.
export CORE_UTILIZATION = 40

# repair at both sign-off corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(liberty)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# port budgets follow the built tree, so timing is repaired after the sdc is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(here)/post_cts.tcl

# legalised again in each of these steps
export PRE_DETAIL_PLACE_TCL = $(here)/padding.tcl
export PRE_CTS_TCL = $(here)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(here)/padding.tcl
