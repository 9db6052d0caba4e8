# Calibration logic through the stock ORFS flow on sky130hd, timed at the slow and fast corners

FLOW_RESULTS := build/flow/results/sky130hd/cal_sar/base

.PHONY: flow flow-plot

flow:
	bash flow/run.sh

# Datasheet picture of the routed block, from the last flow run
flow-plot: $(FLOW_RESULTS)/6_final.gds
	$(or $(PYTHON_EXE),python3) flow/plot_layout.py $< $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp doc/plots/cal_sar_layout.png

$(FLOW_RESULTS)/6_final.gds:
	bash flow/run.sh
