# Settings that every logic design of the project shares on sky130hd; each design's config.mk
# sets DESIGN_DIR and PROJECT_ROOT, includes this file, and adds its name, sources and floorplan.

SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM = sky130hd
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# Yosys's abc turns adders into slow ripple chains on sky130hd
export SYNTH_ARGS = -noabc

# TIMING CORNERS
# The flow repairs both; the kit has ss at 1.60 V only at -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export PLACE_DENSITY = 0.5

export NUM_CORES ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))
