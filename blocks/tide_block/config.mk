# tide_block v2 for OpenROAD-flow-scripts, platform ihp-sg13g2: the design specifics only; our
# rows, supplies and fill come from flow/orfs/ (the folder a user of tide-step includes, see its README).
# Run through `make block` (blocks/tide_block/run.sh): it builds our cells and their views under
# build/block/lib first, then: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file>
export DESIGN_NAME     = tide_block
export DESIGN_NICKNAME = tide_block
export PLATFORM        = ihp-sg13g2
BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(BLOCK_DIR)src/tide_block.v $(BLOCK_DIR)src/tide_core.v
export SDC_FILE      = $(BLOCK_DIR)constraint.sdc
export IO_CONSTRAINTS = $(BLOCK_DIR)io.tcl
# TS_BLOCK_SMALL=1: the reduced configuration of the CI test (same flow and cells; core without multiplier,
# 8-bit counter); `make block` builds the full v2
ifeq ($(TS_BLOCK_SMALL),1)
export VERILOG_DEFINES += -DTIDE_SMALL
endif

# a small core in a wide row-less margin: the kit's global density minimums are met by the kit's filler.py
# in the margin. Measured (TS_BLOCK_SMALL, after filler.py): the core takes Activ 20 %, Metal3 20 %, Metal4 18.5 %
# (routing breaks the filler's 6 um fill grid), the margin Activ 43 %, Metal3 42 %, Metal4 38 %: with the die
# at 351 x 223 um Metal3/Metal4 stayed at 34.0 / 31.0 % (< 35 %, M3.j/M4.j); the margin is now 121 um wide,
# the core 14 % of the die (Activ 42.5 %, Metal3 41.2 %, Metal4 37.4 %). Our six rows at the bottom of the
# core, kit rows above.
export DIE_AREA  ?= 0 0 593.28 464.94
export CORE_AREA ?= 171.36 173.88 421.92 291.06
export PLACE_DENSITY ?= 0.60

# tide-step: views built by run.sh from this checkout (TIDE_STEP_VIEWS: LEF, Liberty; TIDE_STEP_CELLS_DIR: GDS)
TS_LIB ?= $(abspath $(BLOCK_DIR)../../build/block/lib)
TIDE_STEP_VIEWS     = $(TS_LIB)
TIDE_STEP_CELLS_DIR = $(TS_LIB)/cells
export TIDE_STEP_REGION ?= 174.24 173.88 419.04 241.92
include $(BLOCK_DIR)../../flow/orfs/tide_step.mk

# no kit buffer on a 3.3 V net (tide_step::protect also makes the nets of our cells dont_touch)
export BUFFER_PORTS_ARGS = -inputs
# metal/active fill: the kit's own filler.py after the flow (run.sh), not the flow's density_fill
export USE_FILL = 0
export CDL_FILE = $(TS_LIB)/masters.cdl
export TNS_END_PERCENT = 100
