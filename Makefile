PYTHON := build/venv/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup build test pytest signoff modulator clean
all: test

setup: build/.setup
build/.setup: tools/setup.sh tools/requirements.txt
	bash tools/setup.sh
	@touch $@

include mk/*.mk

build: setup $(BUILD_TARGETS)

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: pytest signoff

# Main job: the whole modulator on transistors at tt, and its spectrum.
modulator: build
	signoff sim signoff/sdm.toml modulator --corner tt
	$(PYTHON) tools/plot_spectrum.py build/signoff/sdm.sim.modulator/spec/modulator/tt doc/plots/spectrum_tt.png

clean:
	rm -rf build
