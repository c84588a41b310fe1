# ----------------------------------------------------------------------------
# config.mk
# ORFS configuration of the central block
# ----------------------------------------------------------------------------

ifeq ($(strip $(FLOW_HOME)),)
  $(error FLOW_HOME is not set; it must name the flow folder of OpenROAD-flow-scripts)
endif

BLOCK_HOME   := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_HOME := $(abspath $(BLOCK_HOME)/../..)

# library views as built, the ones that signoff judges
VIEWS_HOME ?= $(PROJECT_HOME)/build

# design
# block.v is already a netlist of kit and library cells, so Yosys is skipped.
export DESIGN_NAME         = central
export PLATFORM            = ihp-sg13g2
export VERILOG_FILES       = $(BLOCK_HOME)/block.v
export SYNTH_NETLIST_FILES = $(BLOCK_HOME)/block.v
export SDC_FILE            = $(BLOCK_HOME)/constraint.sdc

# library cells
export ADDITIONAL_LEFS     = $(VIEWS_HOME)/lef/detclkdrv_2.lef $(VIEWS_HOME)/lef/detffq_1.lef
export ADDITIONAL_LIBS     = $(VIEWS_HOME)/lib/updownflops_tt_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS = $(VIEWS_HOME)/lib/updownflops_tt_1p20V_25C.lib
export ADDITIONAL_GDS      = $(VIEWS_HOME)/gds/detclkdrv_2.gds $(VIEWS_HOME)/gds/detffq_1.gds

# run folder
export WORK_HOME           = $(VIEWS_HOME)/block/central
export FLOW_VARIANT        = base
export NUM_CORES           = 2

# floorplan and placement
export CORE_UTILIZATION    = 40
export CORE_ASPECT_RATIO   = 1
export PLACE_DENSITY       = 0.60

# hold is repaired with the typical Liberty, and the hold of detffq_1 grows
# faster from tt to ss than a kit buffer slows, so each hold path is repaired
# with a margin that covers the growth at ss
export HOLD_SLACK_MARGIN   = 0.1
export USE_FILL            = 1

# frozen library instances
# ORFS has no variable for dont_touch, so two step hooks do it: the
# library's instances and the signal nets on their pins are frozen after
# synthesis, and the same nets are named to CTS as nets to skip.
export POST_SYNTH_TCL      = $(BLOCK_HOME)/dont_touch.tcl
export PRE_CTS_TCL         = $(BLOCK_HOME)/cts_skip.tcl
