PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = trim
export PLATFORM    = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/trim.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/constraint.sdc

# corners
# the platform's Liberty is an older revision (0.1.3) than the PDK's, so both corners
# are taken from the PDK to repair against the views that sign-off reads
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# the platform's power ring needs a core of at least 100 um, 20 um inside the die
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

# clock tree
# the Liberty fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# route
# decap cells break rule M1.b, so only plain filler is placed
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1
