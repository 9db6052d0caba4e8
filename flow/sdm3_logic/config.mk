DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(DESIGN_DIR)/../..)
include $(PROJECT_ROOT)/flow/sky130hd.mk

export DESIGN_NAME = sdm3_logic
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cal_sar.sv $(PROJECT_ROOT)/rtl/ovl_reset.sv \
                       $(PROJECT_ROOT)/rtl/sdm3_logic.sv

# FLOORPLAN
# cal_sar's 70 um die filled 53% of its core; the overload reset adds seven registers, so the
# die grows to 80 um, which keeps two straps of each of the platform's met4 and met5 (27 um pitch).
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 73.44
