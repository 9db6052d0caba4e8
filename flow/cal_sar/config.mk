DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(DESIGN_DIR)/../..)
include $(PROJECT_ROOT)/flow/sky130hd.mk

export DESIGN_NAME = cal_sar
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cal_sar.sv

# FLOORPLAN
# Two met4 and two met5 straps of the platform's grid (27 um pitch) fit in the core
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 64.6
