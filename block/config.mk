# Bus block for OpenROAD-flow-scripts

export DESIGN_NAME = bus
export DESIGN_NICKNAME = bus
export PLATFORM = ihp-sg13g2

BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(BLOCK_DIR)/..)

# Structural netlist, read as it stands
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)bus.v
export SDC_FILE = $(BLOCK_DIR)constraint.sdc

# ivlane views, built from source under build/
IVLANE_CELLS := $(notdir $(basename $(wildcard $(PROJECT_DIR)/build/views/iv_*.lef)))
export ADDITIONAL_LEFS = $(foreach cell,$(IVLANE_CELLS),$(PROJECT_DIR)/build/views/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(IVLANE_CELLS),$(PROJECT_DIR)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(wildcard $(PROJECT_DIR)/build/views/ivlane*_typ_1p20V_25C.lib)
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)
export ADDITIONAL_SLOW_LIBS = $(wildcard $(PROJECT_DIR)/build/views/ivlane*_slow_1p08V_125C.lib)
export ADDITIONAL_FAST_LIBS = $(wildcard $(PROJECT_DIR)/build/views/ivlane*_fast_1p32V_m40C.lib)

# The platform reads only its typical list unless CORNERS names the others
export CORNERS = typ slow fast

# Buffer the input ports only. Each q port is driven straight by its flip-flop, and no lane
# net reaches a port.
export BUFFER_PORTS_ARGS = -inputs

# Keep every ivlane cell out of the resizer and the clock-tree builder
export DONT_USE_CELLS += iv_*

# Decap cells break rule M1.b, so the rows are filled with fill cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Core of 400 um by 100 um, 20 um inside the die for the power ring
export DIE_AREA = 0 0 440 140
export CORE_AREA = 20 20 420 120
export PLACE_DENSITY = 0.30

export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)keep.tcl
export POST_FLOORPLAN_TCL = $(BLOCK_DIR)floorplan.tcl
export PRE_PDN_TCL = $(BLOCK_DIR)release.tcl
export POST_PDN_TCL = $(BLOCK_DIR)keep.tcl
export PRE_IO_PLACEMENT_TCL = $(BLOCK_DIR)pins.tcl

export NUM_CORES = 1
export OR_SEED = 1
