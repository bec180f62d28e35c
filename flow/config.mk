# tisra_seq on the stock ORFS flow, platform ihp-sg13g2 (make flow)
FLOW_PROJECT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = tisra_seq
export DESIGN_NICKNAME = tisra_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_PROJECT)/rtl/tisra_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_PROJECT)/flow/tisra_seq.sdc

# slow and fast corners, each repaired and reported
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# The platform's tracks miss the cells' grid; these pitches follow it.
export MAKE_TRACKS = $(FLOW_PROJECT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_PROJECT)/flow/fastroute.tcl

# clock tree: Liberty's fanout limit of 8 holds on clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.1

# No decap cells in the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# worst slack of each corner, in flow/corners.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_PROJECT)/flow/corners.tcl
