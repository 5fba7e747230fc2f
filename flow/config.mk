FLOW_SOURCE_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_SOURCE_DIR)/..)

export DESIGN_NAME = arrow_taper_logic
export DESIGN_NICKNAME = arrow_taper_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/logic/*.sv))
export SDC_FILE = $(FLOW_SOURCE_DIR)/constraint.sdc

# timing corners across the vddd range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.5

# floorplan
# the power ring needs a core of at least 100 um, 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.60

# clock tree, held to the liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cell grid, written into the build folder by run_flow.py
export MAKE_TRACKS = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# decap cells break rule M1.b, so only fill cells are placed
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

export OR_SEED = 1
