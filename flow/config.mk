# OpenROAD-flow-scripts configuration of the March C- sequencer, run by flow/run.py
CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = march_bist
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CONFIG_DIR)/../rtl/march_bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CONFIG_DIR)/constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs
export MARCH_BIST_SDC = $(CONFIG_DIR)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# hold repaired with 0.1 ns to spare
export HOLD_SLACK_MARGIN = 0.1

# floorplan: the platform's power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5

# The platform's tracks miss the cells' grid. run.py writes both scripts into the work folder.
export MAKE_TRACKS = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# clock tree: Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets follow the built tree, so timing is repaired in POST_CTS_TCL after the SDC
# is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CONFIG_DIR)/post_cts.tcl

# Decap cells are left out of the fill. Fill cells go in before detailed routing, so its
# check sees them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(CONFIG_DIR)/pre_route.tcl

# per-corner slack for run.py
export POST_FINAL_REPORT_TCL = $(CONFIG_DIR)/corner_slack.tcl
