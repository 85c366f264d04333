# sar_ctrl on the OpenROAD flow
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = ihp-sg13g2

# RTL and constraints
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export SDC_FILE = $(PROJECT_ROOT)/flow/sar_ctrl.sdc
export ABC_CLOCK_PERIOD_IN_PS = 500000
export ABC_AREA = 1

# Keep the registers as written
# FSM recoding turned held_tdc into a one-hot register of eight flops.
export SYNTH_ARGS = -nofsm

# Slow and fast libraries, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Clock tree within the library's fanout limit of 8
# Small buffers are enough at 2 MHz. The kit's default picks sg13g2_buf_16, whose tree drew more
# than the rest of the controller. A 60 um buffer distance buffers the second level of the
# H-tree, so the root drives four branches instead of sixteen leaves.
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 100
export CTS_BUF_DISTANCE = 60
export CTS_BUF_LIST = sg13g2_buf_1 sg13g2_buf_2

# Repair margins in ns
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.0

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Tracks on the cells' grid and a looser global route
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
