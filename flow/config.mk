FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = vband_cal
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/vband_cal.sv)
export SDC_FILE = $(FLOW_DIR)/vband_cal.sdc

# FLOP MAPPING
# The stock mapping built a flop that resets to 1 from a reset flop with an inverter on each
# side, which put an inverter between code[3] and trim[4] and their ports.
export DFF_MAP_FILE = $(FLOW_DIR)/cells_dff.v

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6
# Every port already passes through a kit buffer in vband_top, and a second one here takes
# a fifth of the half cycle at the slow corner.
export DONT_BUFFER_PORTS = 1
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# CLOCK TREE
# Liberty limits every net to a fanout of 8, the clock included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# RUN
export NUM_CORES = 2
export OR_SEED = 7
