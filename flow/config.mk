# OpenROAD flow for cretau_ctrl on ihp-sg13g2
CTRL_FLOW := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
CTRL_RTL := $(CTRL_FLOW)/../rtl

export DESIGN_NAME = cretau_ctrl
export DESIGN_NICKNAME = cretau_ctrl
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(CTRL_RTL)/cretau_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(CTRL_RTL)
export SDC_FILE = $(CTRL_FLOW)/constraint.sdc

# Both corners repaired in one session
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Plain fillers only: decap cells in the fill fail the kit's checks
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The platform's tracks miss the cells' grid, which slows detailed routing threefold
export MAKE_TRACKS = $(CTRL_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(CTRL_FLOW)/fastroute.tcl

export POST_FINAL_REPORT_TCL = $(CTRL_FLOW)/corner_slack.tcl
