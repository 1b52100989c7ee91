FLOW_SOURCE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)

export DESIGN_NAME = los_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/los_logic.sv
export SDC_FILE = $(FLOW_SOURCE)los_logic.sdc

# repair at the slow and fast corners, where the platform would take the typical one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The power ring needs a core of at least 100 um and 20 um of die around it. The core is given
# on the site and row grid (0.48 um by 3.78 um), which would otherwise snap it below 100 um.
export DIE_AREA = 0 0 142 146
export CORE_AREA = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.5

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and a layer adjustment of 0.3 where the platform has 0.05
export MAKE_TRACKS = $(FLOW_SOURCE)tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)fastroute.tcl

# fillers without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# fixed seed of the detailed router
export OR_SEED = 42
