PYTHON := build/venv/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup build test pytest signoff modulator doc-plots clean
all: test

setup: build/.setup
build/.setup: tools/setup.sh tools/requirements.txt
	bash tools/setup.sh
	@touch $@

include mk/*.mk

build: setup $(BUILD_TARGETS)

pytest: build
	$(PYTHON) -m pytest -q tests

# Every configuration's sign-off runs side by side (the transistor modulators of sdm and sdm3 are the
# long poles), and each one's output is printed whole when it ends (-O). The cores are split from
# the machine's count: sdm (its three modulators and its short benches) and sdm3 (its six transients,
# the tone and the overload at three corners, and its short benches) run on five eighths of them
# each, and the drawn op-amp's checks take one for about a minute, so that the runs start about three
# simulations more than the machine has cores. With this split, the build on every core and the
# model benches' shorter ramp, CI took 103 s less wall time than with half for sdm, and about 16 CPU
# minutes more, the long transients running slower on the shared cores (doc/ci_time.md, The CI run
# of revision baa3ecf). On 2 cores each takes one.
NPROC ?= $(shell nproc 2>/dev/null || echo 2)
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))
FIVE_EIGHTHS := $(shell echo $$(( $(NPROC) * 5 / 8 > 1 ? $(NPROC) * 5 / 8 : 1 )))
SIGNOFF_CORES_sdm := $(FIVE_EIGHTHS)
SIGNOFF_CORES_sdm3 := $(FIVE_EIGHTHS)
SIGNOFF_CORES_opamp := 1
.PHONY: $(SIGNOFF_RUNS)

signoff: build
	$(MAKE) --no-print-directory -j$(words $(SIGNOFF_RUNS)) -O $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%:
	@test -n "$(SIGNOFF_CORES_$*)" || { echo "signoff-$*: give SIGNOFF_CORES_$* in the Makefile"; exit 1; }
	@echo "signoff run signoff/$*.toml -j $(SIGNOFF_CORES_$*)"
	@signoff run signoff/$*.toml -j $(SIGNOFF_CORES_$*)

# The build on every core (the set-up first: the build's scripts run in its venv), then the Python
# tests beside the sign-off runs
test:
	$(MAKE) --no-print-directory setup
	$(MAKE) --no-print-directory -j$(NPROC) build
	$(MAKE) --no-print-directory -j$(words pytest $(SIGNOFF_RUNS)) -O pytest $(SIGNOFF_RUNS)

# Main job: the whole modulator on transistors at tt, and its spectrum under build/plots.
modulator: build
	signoff sim signoff/sdm.toml modulator --corner tt
	@mkdir -p build/plots
	$(PYTHON) tools/plot_spectrum.py build/signoff/sdm.sim.modulator/spec/modulator/tt build/plots/spectrum_tt.png

# Committed figures of the datasheets, refreshed from new runs.
doc-plots: modulator comparator-plot
	cp build/plots/spectrum_tt.png doc/plots/spectrum_tt.png

clean:
	rm -rf build
