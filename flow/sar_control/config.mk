# sar_control on IHP SG13G2

CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = sar_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(CONFIG_DIR)/../../rtl/sar_control.sv)
export SDC_FILE = $(CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair and report both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Repair hold to 0.1 ns, which covers the step from the flow's wire estimates
# to the extracted routes.
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Clock tree
# The Liberty fanout limit of 8 binds the clock nets as well. Buffers every
# 50 um give the root a level of its own, where it would otherwise drive all
# 16 leaf buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Keep the clock buffers small. The tool's own choice of 8x sink buffers costs
# about 9 uW at 10 MHz, and the tree's skew matters little at this period.
export CTS_BUF_LIST = sg13g2_buf_1 sg13g2_buf_2 sg13g2_buf_4

# Tracks on the cell grid, and global routing
export MAKE_TRACKS = $(CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CONFIG_DIR)/fastroute.tcl

# Fill without decap cells, which break the routing once placed after it
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
