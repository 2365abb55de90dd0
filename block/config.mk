export DESIGN_NAME = levelblock
export DESIGN_NICKNAME = levelblock
export PLATFORM = ihp-sg13g2

BLOCK_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
PROJECT_DIR := $(abspath $(BLOCK_DIR)/..)

export VERILOG_FILES = $(PROJECT_DIR)/block/levelblock.v
export SDC_FILE = $(PROJECT_DIR)/block/levelblock.sdc

# ROW CELLS OF THIS LIBRARY
ROW_CELLS = isoand_x1 lsup_x1 lsupprot_x1 lsdn_x1
export ADDITIONAL_LEFS = $(foreach cell,$(ROW_CELLS),$(PROJECT_DIR)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(ROW_CELLS),$(PROJECT_DIR)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(PROJECT_DIR)/lib/iclevelshiftcells_typ_1p20V_3p30V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT_DIR)/lib/iclevelshiftcells_slow_1p08V_3p00V_125C.lib
export ADDITIONAL_FAST_LIBS = $(PROJECT_DIR)/lib/iclevelshiftcells_fast_1p32V_3p60V_m40C.lib

# FLOORPLAN
# Core edges sit on the site grid (0.48 um) and on whole rows (3.78 um), so the VDDH column lands on row pairs.
export DIE_AREA = 0 0 120.96 113.4
export CORE_AREA = 20.16 22.68 100.8 90.72
export PDN_TCL = $(PROJECT_DIR)/block/pdn.tcl
export POST_FLOORPLAN_TCL = $(PROJECT_DIR)/block/floorplan.tcl
export POST_PDN_TCL = $(PROJECT_DIR)/block/vddh.tcl

# Port buffers would be kit cells, and a kit cell on in_h or out_h would sit on a VDDH net.
export DONT_BUFFER_PORTS = 1

export PLACE_DENSITY = 0.35
export TNS_END_PERCENT = 100
