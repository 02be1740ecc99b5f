# seq_wake on the kit's OpenROAD flow

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR     := $(abspath $(FLOW_CONFIG_DIR)/..)
KIT_LIB_DIR     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = seq_wake
export PLATFORM    = ihp-sg13g2

# Sources
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/seq_wake.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_CONFIG_DIR)/seq_wake.sdc

# Keep the state code, which is also the output code
export SYNTH_ARGS = -nofsm

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The platform's power ring needs a core of about 100 um, 20 um inside the die.
export DIE_AREA   = 0 0 140 140
export CORE_AREA  = 20 20 120 120
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/tracks.tcl

# Placement
export PLACE_DENSITY = 0.40

# Clock tree
# The kit's fanout limit of 8 also binds the clock nets.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Routing
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl
export OR_SEED       = 42

# Fill without decaps, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_CONFIG_DIR)/fill.tcl
