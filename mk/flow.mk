# Logic through the stock ORFS flow on sky130hd, timed at the slow and fast corners: sdm's
# calibration search (cal_sar) and sdm3's search with its overload reset (sdm3_logic)

FLOW_DESIGNS := cal_sar sdm3_logic
flow_results = build/flow/$(1)/results/sky130hd/$(1)/base

.PHONY: flow flow-sdm3 flow-plot flow-plot-sdm3

flow:
	bash flow/run.sh cal_sar

flow-sdm3:
	bash flow/run.sh sdm3_logic

# Datasheet pictures of the routed blocks, from the last flow run of each
flow-plot: doc/plots/cal_sar_layout.png
flow-plot-sdm3: doc/plots/sdm3_logic_layout.png

$(foreach d,$(FLOW_DESIGNS),$(eval doc/plots/$(d)_layout.png: $(call flow_results,$(d))/6_final.gds))
doc/plots/%_layout.png:
	$(or $(PYTHON_EXE),python3) flow/plot_layout.py $< $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp $@

$(foreach d,$(FLOW_DESIGNS),$(eval $(call flow_results,$(d))/6_final.gds: ; bash flow/run.sh $(d)))
