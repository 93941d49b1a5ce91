export DESIGN_NAME = ctrl
export PLATFORM    = ihp-sg13g2

FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DESIGN_DIR)/../..)

export VERILOG_FILES = $(PROJECT_ROOT)/blocks/ctrl.sv
export SDC_FILE      = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# LIBERTY
# Timing views come from the kit, not the platform's older copy, so that the flow
# repairs against the same tables that the slack report reads.
PDK_ROOT ?= /opt/pdk
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The platform's power ring sits 16.5 um outside the core and wants a core of
# about 100 um, so the die is far larger than the handful of cells.
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.3

# Decap cells break the kit's rule M1.b, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
