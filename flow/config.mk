# Suklat trim logic flow

export SUKLAT_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export SUKLAT_ROOT := $(patsubst %/,%,$(dir $(SUKLAT_FLOW)))

# design
export DESIGN_NAME = suklat_trim
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(SUKLAT_ROOT)/rtl/suklat_trim.sv
export SDC_FILE = $(SUKLAT_FLOW)/suklat_trim.sdc
# The platform reads ABC's period from the SDC's text, where it is a variable, so give it here.
export ABC_CLOCK_PERIOD_IN_PS = 2000

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan
# The platform's power ring needs a core of 100 um or more, set 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
# Pack the cells closely to keep the decision paths short.
export PLACE_DENSITY = 0.85
export MAKE_TRACKS = $(SUKLAT_FLOW)/make_tracks.tcl

# clock tree
# Liberty caps fanout at 8, so clusters of more than 8 sinks break the tree's fanout.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Repair in post_cts.tcl instead, once the port budgets count from the registers' clock.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SUKLAT_FLOW)/post_cts.tcl
# The flow drops SDC_FILE before CTS, so post_cts.tcl and the timing runs read this name.
export SUKLAT_SDC = $(SDC_FILE)

# route
export FASTROUTE_TCL = $(SUKLAT_FLOW)/fastroute.tcl
export OR_SEED = 1

# Decap cells break a Metal1 rule, so fill with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
