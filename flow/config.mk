# Trim logic through the stock flow

export DESIGN_NAME = choir_trim
export PLATFORM    = ihp-sg13g2

CHOIR_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CHOIR_ROOT := $(patsubst %/,%,$(dir $(CHOIR_FLOW)))

export VERILOG_FILES = $(CHOIR_ROOT)/rtl/choir_trim.sv
export SDC_FILE      = $(CHOIR_FLOW)/choir_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.2

# Floorplan
# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.6

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid and a lighter global route
export MAKE_TRACKS = $(CHOIR_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(CHOIR_FLOW)/fastroute.tcl

# Fill without decap cells, whose shapes break rule M1.b
export USE_FILL = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
