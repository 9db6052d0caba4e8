.PHONY: comparator-plot

# Datasheet plot of the comparator and DAC, schematic at three corners
comparator-plot: build
	$(PYTHON) tools/plot_comparator.py
