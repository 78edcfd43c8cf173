export DESIGN_NAME = hawcol_ctrl
export DESIGN_NICKNAME = hawcol_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(HAWCOL_ROOT)/rtl/hawcol_ctrl.sv
export SDC_FILE = $(HAWCOL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slowest and fastest corners of a 1.62 to 1.98 V supply over -40 to 125 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
export PLACE_DENSITY = 0.6
export OR_SEED = 1
export NUM_CORES = 2
export POST_DETAIL_ROUTE_TCL = $(HAWCOL_ROOT)/flow/post_route.tcl
