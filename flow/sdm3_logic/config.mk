SDM3_LOGIC_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(SDM3_LOGIC_DIR)/../..)
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sdm3_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cal_sar.sv $(PROJECT_ROOT)/rtl/ovl_reset.sv \
                       $(PROJECT_ROOT)/rtl/sdm3_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SDM3_LOGIC_DIR)/constraint.sdc

# Yosys's abc turns adders into slow ripple chains on sky130hd
export SYNTH_ARGS = -noabc

# TIMING CORNERS
# The flow repairs both; the kit has ss at 1.60 V only at -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# cal_sar's 70 um die filled 53% of its core; the overload reset adds seven registers, so the
# die grows to 80 um, which keeps two straps of each of the platform's met4 and met5 (27 um pitch).
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 73.44
export PLACE_DENSITY = 0.5

export NUM_CORES ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))
