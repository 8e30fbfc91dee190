# Gain register flow settings

export DESIGN_NAME = bb_ctrl
export PLATFORM = ihp-sg13g2

# Sources beside this file, read through the slang frontend
export CTRL_FLOW_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(CTRL_FLOW_HOME)/../bb_ctrl.sv
export SDC_FILE = $(CTRL_FLOW_HOME)/bb_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Time and repair at the slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan wide enough for the platform's TopMetal straps
export DIE_AREA = 0 0 120 120
export CORE_AREA = 20 20 100 100
export PLACE_DENSITY = 0.6

# Keep each clock tree leaf within Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells, which the platform's default lists
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
