export DESIGN_NAME = veedaz_ctrl
export PLATFORM = sky130hd

VEEDAZ_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
VEEDAZ_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# sources
export VERILOG_FILES = $(abspath $(VEEDAZ_FLOW)/../rtl/veedaz_ctrl.sv)
export SDC_FILE = $(VEEDAZ_FLOW)/veedaz_ctrl.sdc
export VEEDAZ_SDC = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# abc would read the SDC's 1000 ns as 1000 ps
export ABC_CLOCK_PERIOD_IN_PS = 1000000
export ABC_AREA = 1

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(VEEDAZ_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(VEEDAZ_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 73.44
export PLACE_DENSITY = 0.5

# timing repair after the tree, with the port budgets of the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(VEEDAZ_FLOW)/post_cts.tcl

# padding of the tie cell
export PRE_DETAIL_PLACE_TCL = $(VEEDAZ_FLOW)/padding.tcl
export PRE_CTS_TCL = $(VEEDAZ_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(VEEDAZ_FLOW)/padding.tcl
