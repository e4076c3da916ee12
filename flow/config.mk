# Trafold encoder through the stock flow

TRAFOLD_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
TRAFOLD_FLOW := $(TRAFOLD_ROOT)/flow

export DESIGN_NAME = trafold_encoder
export DESIGN_NICKNAME = trafold_encoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TRAFOLD_ROOT)/rtl/trafold_encoder.sv
export SDC_FILE = $(TRAFOLD_FLOW)/trafold_encoder.sdc
export SYNTH_HDL_FRONTEND = slang

# Time and repair both Liberty corners in one session
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Keep every clock buffer within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Put the tracks on the cells' grid, which the platform's tracks miss
export MAKE_TRACKS = $(TRAFOLD_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(TRAFOLD_FLOW)/fastroute.tcl

# Place fillers without decap cells, and before detailed routing so that the router sees them
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(TRAFOLD_FLOW)/fill_before_route.tcl

# Report the worst slack of each corner from the final parasitics
export POST_FINAL_REPORT_TCL = $(TRAFOLD_FLOW)/corner_slack.tcl
