# sdm3's logic for ngspice's d_cosim: rtl/sdm3_logic.sv (the calibration search and the overload
# reset) in one Icarus simulation. Icarus runs one simulation a process ("This VVP simulation has
# already run and can not be reused"), and a Verilator library beside it crashed ngspice, so sdm3's
# transient holds one. The rule names every source, since sdm3_logic instantiates two blocks.

SDM3_LOGIC_SOURCES := rtl/cal_sar.sv rtl/ovl_reset.sv rtl/sdm3_logic.sv rtl/sdm3_logic_cosim.sv

BUILD_TARGETS += $(COSIM_DIR)/sdm3_logic.vvp

$(COSIM_DIR)/sdm3_logic.vvp: $(SDM3_LOGIC_SOURCES)
	@mkdir -p $(COSIM_DIR)
	$(IVERILOG) -g2012 -Wall -s sdm3_logic_cosim -o $@ $(SDM3_LOGIC_SOURCES)

# sdm3's committed run plot: the tone and overload benches at tt, one after the other, then the overload's
# quantizer input and ovl pin and the tone's spectrum (tools/plot_sdm3_run.py) as doc/plots/sdm3_run_tt.png.
.PHONY: sdm3-plot
sdm3-plot: build
	signoff sim signoff/sdm3.toml modulator3 --corner tt --out build/sdm3_run
	signoff sim signoff/sdm3.toml overload3 --corner tt --out build/sdm3_overload
	$(PYTHON) tools/plot_sdm3_run.py build/sdm3_run/spec/modulator3/tt build/sdm3_overload/spec/overload3/tt doc/plots/sdm3_run_tt.png
