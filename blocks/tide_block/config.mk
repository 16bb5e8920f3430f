# tide-step block (issue 7) for OpenROAD-flow-scripts, platform ihp-sg13g2.
# Run through `make block` (blocks/tide_block/run.sh), which first builds our cells and their views under
# build/block/lib and then calls: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file>
export DESIGN_NAME     = tide_block
export DESIGN_NICKNAME = tide_block
export PLATFORM        = ihp-sg13g2

BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
TS_LIB    ?= $(abspath $(BLOCK_DIR)/../../build/block/lib)
include $(TS_LIB)/cells.mk
export BLOCK_DIR TS_LIB

export VERILOG_FILES = $(BLOCK_DIR)src/tide_block.v
export SDC_FILE      = $(BLOCK_DIR)constraint.sdc

# our cells: LEF (with SITE tide_step_2r), GDS as signed off, Liberty through ADDITIONAL_TYP_LIBS
# (the only Liberty hook this platform reads); never chosen by synthesis or the resizer
export ADDITIONAL_LEFS     = $(TS_LIB)/tide_step.lef
export ADDITIONAL_GDS      = $(TS_GDS)
export ADDITIONAL_TYP_LIBS = $(TS_LIB)/tide_step_typ.lib
export DONT_USE_CELLS     += $(TS_CELLS)

# floorplan: kit rows (CoreSite) above, our two-rail rows (tide_step_2r) at the bottom of the core
# a small core in a wide row-less margin: the kit's global density rules (Activ 35 %, GatPoly 15 %,
# Metal1-5 35 %) are met by the kit's filler in the margin, since rows (NWell bands) take little Activ fill
export DIE_AREA  = 0 0 241.44 220.50
export CORE_AREA = 50.4 52.92 170.88 147.42
export POST_FLOORPLAN_TCL = $(BLOCK_DIR)floorplan.tcl
export IO_CONSTRAINTS     = $(BLOCK_DIR)io.tcl
export PDN_TCL            = $(BLOCK_DIR)pdn.tcl
export POST_PDN_TCL       = $(BLOCK_DIR)post_pdn.tcl

export PLACE_DENSITY = 0.60
# no kit buffer between our 3.3 V drivers and the output pins (floorplan.tcl also sets dont_touch)
export BUFFER_PORTS_ARGS = -inputs
# fill cells alone: the kit's decap cells break M1.b in run_drc.py (kit notes)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
# metal/active fill: the kit's own filler.py after the flow (run.sh), not the flow's density_fill
export USE_FILL   = 0
export CDL_FILE   = $(TS_LIB)/masters.cdl
export TNS_END_PERCENT = 100
# IR drop report of the final stage: our two supplies (the platform default names VDD)
export PWR_NETS_VOLTAGES = VDDL 1.2 VDDH 3.3
export GND_NETS_VOLTAGES = VSS 0.0
