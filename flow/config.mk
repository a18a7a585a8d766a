FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/cal_sar.sv
export SDC_FILE = $(FLOW_DIR)/cal_sar.sdc

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# timing at both ends, repaired against the same derated SDC
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2

# the kit's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid, which the platform's misses
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
