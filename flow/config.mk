export DESIGN_NAME = sinc3
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sinc3.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# SYNTHESIS
# The 1 us period leaves ample slack, so synthesis maps for area, which also shortens the route.
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# FLOORPLAN
export CORE_UTILIZATION = 40
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# TIMING CORNERS
# The stock flow repairs a single corner, so both extremes are given here. The hold margin
# (ns) is more than the 5 % derate of the timing check takes from hold.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2

# CLOCK TREE
# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
