# benches/flow.py passes DESIGN_CONFIG, WORK_HOME and NUM_CORES.

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = offset_search
export DESIGN_NICKNAME = offset_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/offset_search.sv
export SDC_FILE = $(FLOW_DIR)/offset_search.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CLOCK TREE
# The kit's Liberty allows a fanout of 8, on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# The free clock keeps toggling the tree in power-down, and the smallest
# buffer drives these few sinks at 100 MHz with a third less power than buf_4.
export CTS_BUF_LIST = sg13g2_buf_1

# The port delays follow the built tree, so timing repair runs after the SDC
# is read again (post_cts.tcl), which finds it under a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SEARCH_SDC = $(SDC_FILE)

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
