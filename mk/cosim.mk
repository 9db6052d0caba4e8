# The calibration search compiled for sdm's d_cosim (Icarus, simulation = "ivlng"), and the
# self-checking RTL benches of the search and the overload reset; sdm3's d_cosim holds both blocks
# (mk/sdm3.mk)

IVERILOG ?= iverilog
VVP ?= vvp

COSIM_DIR := build/cosim
RTL_BLOCKS := cal_sar ovl_reset

.PHONY: cosim cal-sar-test ovl-reset-test

BUILD_TARGETS += cosim $(RTL_BLOCKS:%=$(COSIM_DIR)/%_tb.vvp)

cosim: $(COSIM_DIR)/cal_sar.vvp

# The block with its ports packed into one input and one output vector (rtl/BLOCK_cosim.sv)
$(COSIM_DIR)/%.vvp: rtl/%.sv rtl/%_cosim.sv
	@mkdir -p $(COSIM_DIR)
	$(IVERILOG) -g2012 -Wall -s $*_cosim -o $@ $^

$(COSIM_DIR)/%_tb.vvp: rtl/%.sv tests/rtl/%_tb.sv
	@mkdir -p $(COSIM_DIR)
	$(IVERILOG) -g2012 -Wall -s $*_tb -o $@ $^

# Each bench fails on any miss or unknown output: the search against an ideal replica, the
# overload reset against the bench's own reference
cal-sar-test: $(COSIM_DIR)/cal_sar_tb.vvp
ovl-reset-test: $(COSIM_DIR)/ovl_reset_tb.vvp
cal-sar-test ovl-reset-test:
	$(VVP) -n $< | tee $(<:.vvp=.log)
	@grep -q '^failures = 0$$' $(<:.vvp=.log)
	@grep -q '^unknown_outputs = 0$$' $(<:.vvp=.log)
