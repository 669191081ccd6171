# tidora_backend on the stock OpenROAD flow ($FLOW_HOME), platform ihp-sg13g2. Run through flow/run.sh.
TIDORA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TIDORA_ROOT := $(abspath $(TIDORA_FLOW)/..)

export DESIGN_NAME = tidora_backend
export DESIGN_NICKNAME = tidora_backend
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TIDORA_ROOT)/rtl/tidora_backend.sv
export SDC_FILE = $(TIDORA_FLOW)/constraint.sdc
# SystemVerilog (int parameters, always_ff): Yosys's built-in slang front end
export SYNTH_HDL_FRONTEND = slang

# Synthesis maps the block to 955 cells (10,300 um2): 40 % utilisation gives a 195 um square die that routes in
# about two minutes and leaves the 76 pins room on its edges.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# Repair and time at both ends of the specification, 1.08 V 125 C and 1.32 V -40 C, not at typical only.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# hold repaired to 0.1 ns beyond zero, against the gap between the flow's timing and the bench's
export HOLD_SLACK_MARGIN = 0.1

# The Liberty fanout limit of 8 binds the clock tree: leaf clusters of 8 sinks at most, and buffers along
# the root every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid and 30 % of the routing layers held back
export MAKE_TRACKS = $(TIDORA_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(TIDORA_FLOW)/fastroute.tcl

# fill only: on IHP, decap cells inserted as fill after detailed routing break the rules (signoff help closing)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
