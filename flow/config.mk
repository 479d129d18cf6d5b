# Routed block of Naplait's row cells, PRBS7 and SER8 slices on the ihp-sg13g2 platform
export DESIGN_NAME = naplait_block
export PLATFORM = ihp-sg13g2

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT := $(abspath $(BLOCK_DIR)/..)

export VERILOG_FILES = $(BLOCK_DIR)/naplait_block.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc
export MAKE_TRACKS = $(BLOCK_DIR)/make_tracks.tcl
export POST_FINAL_REPORT_TCL = $(BLOCK_DIR)/corners.tcl

# Our cells as the build left them
NAPLAIT_LEFS := $(wildcard $(PROJECT)/build/lef/npl_*.lef)
NAPLAIT_LIBS := $(addprefix $(PROJECT)/build/lib/naplait_,typ_1p20V_25C.lib slow_1p08V_125C.lib)
ifeq ($(NAPLAIT_LEFS),)
  $(error build/lef holds no LEF of ours: run the build stages of make test first)
endif
ifneq ($(wildcard $(NAPLAIT_LIBS)),$(NAPLAIT_LIBS))
  $(error build/lib lacks our Liberty of a corner: run the build stages of make test first)
endif
export ADDITIONAL_LEFS = $(NAPLAIT_LEFS)
export ADDITIONAL_GDS = $(patsubst $(PROJECT)/build/lef/%.lef,$(PROJECT)/build/gds/%.gds,$(NAPLAIT_LEFS))
export ADDITIONAL_TYP_LIBS = $(word 1,$(NAPLAIT_LIBS))
export ADDITIONAL_SLOW_LIBS = $(word 2,$(NAPLAIT_LIBS))

# Both corners in every stage, so repair sees the slow one, where the outputs and the PRBS7 loop bind
export CORNERS = slow typ

# The PRBS7 feedback nets are dont_touch from global placement on, after the port buffers are in
export POST_GLOBAL_PLACE_TCL = $(BLOCK_DIR)/loop.tcl

# Our instances stay as the netlist has them. Our Liberty has no footprints, so with the platform's
# MATCH_CELL_FOOTPRINT no resize can swap one of ours for a kit cell, and dont-use keeps the tools
# from mapping logic onto ours. Cloning and pin swaps would still change them. The kit's stand-in
# flip-flop keeps its drive too, so that every slice has the same flip-flop.
export DONT_USE_CELLS += npl_* sg13g2_dfrbpq_2
export SKIP_GATE_CLONING = 1
export SKIP_PIN_SWAP = 1

# Hold repair takes the kit's slowest delay cell, 590 ps at the slow corner, which is more than the
# set-up slack of any input path, so it inserted nothing. Without it, repair takes dlygate4sd2.
export DONT_USE_CELLS += sg13g2_dlygate4sd3_1

# Core of 100.8 um by 27 rows, at least 20 um inside the die for the power ring. Its corner lies on
# the 0.48 um and 0.42 um track grid, so every pin's access points fall on tracks in both flips.
export DIE_AREA = 0 0 141.12 144.90
export CORE_AREA = 20.16 22.68 120.96 124.74
