# Crossings of process, supply, temperature and passives that the three corners leave out,
# run once outside CI; the summary is build/crossings/summary.md. Run as make -j2 crossings.
# Every run uses trtol 1 (tools/crossings_config.py drops xtrtol from the generated configuration).

CROSSINGS := slow_hot fast_cold fast_low slow_passives_low fast_passives_high
CROSSING_BENCHES := stability bias comparator calibration modulator
CROSSINGS_DIR := build/crossings
CROSSINGS_CONFIG := $(CROSSINGS_DIR)/crossings.toml
comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: crossings modulator-mismatch

crossings: $(CROSSINGS_DIR)/summary.md

$(CROSSINGS_CONFIG): signoff/sdm.toml signoff/sdm.limits.toml tools/crossings_config.py | build
	$(PYTHON) tools/crossings_config.py $(CROSSINGS_DIR)

# One bench at one crossing: RUNS/BENCH.CROSSING.log. A missed row is a result, so the exit code is kept in the log.
$(CROSSINGS_DIR)/runs/%.log: $(CROSSINGS_CONFIG)
	@mkdir -p $(@D)
	signoff sim $(CROSSINGS_CONFIG) $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) --samples 0 -j 1 \
		--out $(CROSSINGS_DIR)/runs/$* > $@.part 2>&1; echo "signoff sim exit $$?" >> $@.part
	mv $@.part $@

# The modulator last: at trtol 1 it took 35 to 42 minutes a run, nine runs sharing 8 cores
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),$(CROSSINGS_DIR)/runs/$(bench).$(crossing).log))

$(CROSSINGS_DIR)/summary.md: $(CROSSING_RUNS) tools/crossings_table.py
	$(PYTHON) tools/crossings_table.py $(CROSSINGS_CONFIG) $(CROSSINGS_DIR)/runs --out $@ \
		--benches $(subst $(space),$(comma),$(CROSSING_BENCHES)) --crossings $(subst $(space),$(comma),$(CROSSINGS))

# Three fixed-seed mismatch samples of the whole modulator at tt, and the nominal run beside them
MISMATCH_DIR := build/modulator_mismatch

modulator-mismatch: $(CROSSINGS_CONFIG)
	@mkdir -p $(MISMATCH_DIR)
	signoff sim $(CROSSINGS_CONFIG) modulator --corner tt --samples 3 -j 2 --out $(MISMATCH_DIR)/runs \
		> $(MISMATCH_DIR)/runs.log 2>&1; echo "signoff sim exit $$?" >> $(MISMATCH_DIR)/runs.log
	$(PYTHON) tools/mismatch_table.py $(MISMATCH_DIR)/runs.log $(MISMATCH_DIR)/runs modulator tt --samples 3 --out $(MISMATCH_DIR)/summary.md
