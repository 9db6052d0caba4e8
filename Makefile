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

# Every configuration's sign-off runs side by side (the modulator benches of sdm and sdm3 are the
# long poles), and each one's output is printed whole when it ends (-O). The cores are split so
# that the runs together start about as many simulations as the machine has cores (8): with 8
# each, sdm's modulator ran at half speed (doc/ci_time.md). sdm and sdm3 each run their three
# transistor modulators side by side and their short benches on the fourth core; the drawn op-amp's
# checks take one core for about a minute.
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))
SIGNOFF_CORES_sdm := 4
SIGNOFF_CORES_sdm3 := 4
SIGNOFF_CORES_opamp := 1
.PHONY: $(SIGNOFF_RUNS)

signoff: build
	$(MAKE) --no-print-directory -j$(words $(SIGNOFF_RUNS)) -O $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%:
	@test -n "$(SIGNOFF_CORES_$*)" || { echo "signoff-$*: give SIGNOFF_CORES_$* in the Makefile"; exit 1; }
	@echo "signoff run signoff/$*.toml -j $(SIGNOFF_CORES_$*)"
	@signoff run signoff/$*.toml -j $(SIGNOFF_CORES_$*)

test: pytest signoff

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
