# design
export DESIGN_NAME = pipe4
export PLATFORM = ihp-sg13g2
export BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT_DIR := $(abspath $(BLOCK_DIR)/..)
export VERILOG_FILES = $(BLOCK_DIR)/pipe4.v
export SDC_FILE = $(BLOCK_DIR)/pipe4.sdc

# the virtual clock's period in ps, set here because the platform otherwise reads it
# from the SDC with a shell call at every use of the variable
export ABC_CLOCK_PERIOD_IN_PS = 10000

# run folder, so the flow writes under build/block only
export WORK_HOME = $(PROJECT_DIR)/build/block/flow
export FLOW_VARIANT = base

# project cells, from the views just built
export BLOCK_CELLS = c2_1 c2r_1 c2asym_1 mutex_1
export ADDITIONAL_LEFS = $(foreach cell,$(BLOCK_CELLS),$(PROJECT_DIR)/build/views/lef/$(cell).lef)
export ADDITIONAL_LIBS = $(foreach cell,$(BLOCK_CELLS),$(PROJECT_DIR)/build/views/lib/typ_1p20V_25C/$(cell).lib)
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)
export ADDITIONAL_SLOW_LIBS = $(foreach cell,$(BLOCK_CELLS),$(PROJECT_DIR)/build/views/lib/slow_1p08V_125C/$(cell).lib)
export ADDITIONAL_FAST_LIBS = $(foreach cell,$(BLOCK_CELLS),$(PROJECT_DIR)/build/views/lib/fast_1p32V_m40C/$(cell).lib)
export ADDITIONAL_GDS = $(foreach cell,$(BLOCK_CELLS),$(PROJECT_DIR)/build/gds/$(cell).gds)

# project cells are instantiated only, never mapped
export DONT_USE_CELLS = $(BLOCK_CELLS)

# every port has its buffer in the netlist, kept by dont_touch
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl

# floorplan, a core of 16 rows of 126 sites inside the platform's power ring, because the
# platform's TopMetal1 straps do not fit a core of 47.52 um (PDN-0185)
export DIE_AREA = 0 0 96.0 98.28
export CORE_AREA = 17.76 18.9 78.24 79.38
export MAKE_TRACKS = $(BLOCK_DIR)/make_tracks.tcl

# fill cells only, because the kit's decap cells break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL = 1

# run
export NUM_CORES := $(shell nproc)
export OR_SEED = 1
