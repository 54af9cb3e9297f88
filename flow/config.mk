# Counter flow settings

export DESIGN_NAME = vco_counter
export PLATFORM    = ihp-sg13g2

COUNTER_DIR  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
COUNTER_LIBS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Design sources
export VERILOG_FILES      = $(abspath $(COUNTER_DIR)/../rtl/vco_counter.sv)
export SDC_FILE           = $(COUNTER_DIR)/vco_counter.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform takes ABC's period from the first clock in the SDC, which is the
# slow reference, so the DIV period is given here.
export ABC_CLOCK_PERIOD_IN_PS = 5000

# Repair at both corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(COUNTER_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(COUNTER_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(COUNTER_LIBS)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES          = $(TYP_LIB_FILES)
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Clock tree
# Liberty limits every pin to a fanout of 8, clock nets included.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1

# Hooks written by run_flow.sh under WORK_HOME
export MAKE_TRACKS   = $(WORK_HOME)/hooks/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/hooks/fastroute.tcl
export POST_CTS_TCL  = $(WORK_HOME)/hooks/post_cts.tcl
# SDC_FILE is cleared before the CTS hook runs, so the path goes under a second name.
export COUNTER_SDC   = $(SDC_FILE)

# Fill goes in after routing, and decap cells hold Metal1 inside the cell that
# routes may already cross, so only plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
