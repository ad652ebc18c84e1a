# ORFS design configuration of the every-cell block. ORFS reads it with DESIGN_CONFIG set to this file,
# from `make block` in the project's root.
BLOCK_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT := $(abspath $(BLOCK_DIR)/../..)

export DESIGN_NAME = every_cell
export DESIGN_NICKNAME = every_cell
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/every_cell.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# Our cells reach the platform only through these variables. There is no fast Liberty of ours yet.
DOMINO_CELLS = $(sort $(basename $(notdir $(wildcard $(PROJECT)/lef/*.lef))))
export ADDITIONAL_LEFS = $(foreach cell,$(DOMINO_CELLS),$(PROJECT)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(DOMINO_CELLS),$(PROJECT)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(PROJECT)/lib/domino_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT)/lib/domino_slow_1p08V_125C.lib

# Synthesis must never map static logic onto a domino cell (R7).
export DONT_USE_CELLS = $(DOMINO_CELLS)

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
