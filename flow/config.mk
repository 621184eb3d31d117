# Sequencer on sg13g2_stdcell through the stock OpenROAD flow

FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))

export DESIGN_NAME = jamgm_seq
export DESIGN_NICKNAME = jamgm_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)../rtl/jamgm_seq.sv)
export SDC_FILE = $(abspath $(FLOW_DIR)jamgm_seq.sdc)

# Corners
# The flow repairs only the corners it is given, so both extremes go in.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.4

# Clock tree
# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cells' grid, so we lay our own.
export MAKE_TRACKS = $(abspath $(FLOW_DIR)make_tracks.tcl)
export FASTROUTE_TCL = $(abspath $(FLOW_DIR)fastroute.tcl)

# Fill
# Decap cells break rule M1.b, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Final report
# Worst slack of each corner, and no pictures
export POST_FINAL_REPORT_TCL = $(abspath $(FLOW_DIR)final_checks.tcl)
