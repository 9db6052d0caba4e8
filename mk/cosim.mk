# Calibration search and overload reset compiled for ngspice's d_cosim (Icarus, simulation = "ivlng")

IVERILOG ?= iverilog
VVP ?= vvp

COSIM_DIR := build/cosim
COSIM_SOURCES := rtl/cal_sar.sv rtl/cal_sar_cosim.sv
OVL_SOURCES := rtl/ovl_reset.sv rtl/ovl_reset_cosim.sv

.PHONY: cosim cal-sar-test

BUILD_TARGETS += cosim $(COSIM_DIR)/cal_sar_tb.vvp

cosim: $(COSIM_DIR)/cal_sar.vvp $(COSIM_DIR)/ovl_reset.vvp

$(COSIM_DIR)/cal_sar.vvp: $(COSIM_SOURCES)
	@mkdir -p $(COSIM_DIR)
	$(IVERILOG) -g2012 -Wall -s cal_sar_cosim -o $@ $(COSIM_SOURCES)

$(COSIM_DIR)/ovl_reset.vvp: $(OVL_SOURCES)
	@mkdir -p $(COSIM_DIR)
	$(IVERILOG) -g2012 -Wall -s ovl_reset_cosim -o $@ $(OVL_SOURCES)

# Self-checking search against an ideal replica; fails on any miss or unknown output
cal-sar-test: $(COSIM_DIR)/cal_sar_tb.vvp
	$(VVP) -n $< | tee $(COSIM_DIR)/cal_sar_tb.log
	@grep -q '^failures = 0$$' $(COSIM_DIR)/cal_sar_tb.log
	@grep -q '^unknown_outputs = 0$$' $(COSIM_DIR)/cal_sar_tb.log

$(COSIM_DIR)/cal_sar_tb.vvp: rtl/cal_sar.sv tests/rtl/cal_sar_tb.sv
	@mkdir -p $(COSIM_DIR)
	$(IVERILOG) -g2012 -Wall -s cal_sar_tb -o $@ $^
