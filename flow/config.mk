# Encoder flow configuration

export DESIGN_NAME     = encoder
export DESIGN_NICKNAME = encoder
export PLATFORM        = ihp-sg13g2

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

# Sources
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/encoder.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.55
export MAKE_TRACKS       = $(PROJECT_ROOT)/flow/tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the clock nets too, so the leaves are
# clustered by eight and the root is buffered along its length.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# Global routing
# The platform's FastRoute script is cleared so that this adjustment applies in
# place of its 0.05.
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Fill
# The decap cells are left out. They carry Metal1 inside the row, which the
# routes, laid before filling, do not avoid.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
