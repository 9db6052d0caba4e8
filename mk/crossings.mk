# Crossings of process, supply, temperature and passives that the three corners leave out, and
# fixed-seed mismatch samples of the whole modulator at tt, run outside CI, for sdm and for sdm3.
# Summaries: build/crossings/summary.md and build/modulator_mismatch/summary.md (sdm),
# build/crossings3/summary.md and build/modulator3_mismatch/summary.md (sdm3).
# Run as make -j2 crossings, make -j1 crossings3 (sdm3's short benches).
# Every run uses trtol 1 (tools/crossings_config.py drops xtrtol from the generated configuration).

CROSSINGS := slow_hot fast_cold fast_low slow_passives_low fast_passives_high
CROSSING_BENCHES := stability bias comparator calibration modulator
CROSSINGS_DIR := build/crossings
CROSSINGS_CONFIG := $(CROSSINGS_DIR)/crossings.toml
# sdm3's short benches; its whole modulator only on mismatch samples
CROSSING_BENCHES3 := stability3 noise3 calibration3 reset_switch model3
CROSSINGS3_DIR := build/crossings3
CROSSINGS3_CONFIG := $(CROSSINGS3_DIR)/crossings.toml
comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: crossings crossings3 modulator-mismatch modulator3-mismatch

crossings: $(CROSSINGS_DIR)/summary.md
crossings3: $(CROSSINGS3_DIR)/summary.md

$(CROSSINGS_CONFIG): signoff/sdm.toml signoff/sdm.limits.toml tools/crossings_config.py | build
	$(PYTHON) tools/crossings_config.py signoff/sdm.toml $(CROSSINGS_DIR) modulator

$(CROSSINGS3_CONFIG): signoff/sdm3.toml tools/crossings_config.py | build
	$(PYTHON) tools/crossings_config.py signoff/sdm3.toml $(CROSSINGS3_DIR) modulator3

# One bench at one crossing: DIR/runs/BENCH.CROSSING.log. A missed row is a result, so the exit code is kept in the log.
define crossing_runs
$(1)/runs/%.log: $(1)/crossings.toml
	@mkdir -p $$(@D)
	signoff sim $(1)/crossings.toml $$(word 1,$$(subst ., ,$$*)) --corner $$(word 2,$$(subst ., ,$$*)) --samples 0 -j 1 \
		--out $(1)/runs/$$* > $$@.part 2>&1; echo "signoff sim exit $$$$?" >> $$@.part
	mv $$@.part $$@

$(1)/summary.md: $$(foreach bench,$(2),$$(foreach crossing,$(CROSSINGS),$(1)/runs/$$(bench).$$(crossing).log)) tools/crossings_table.py
	$$(PYTHON) tools/crossings_table.py $(1)/crossings.toml $(1)/runs --out $$@ \
		--benches $$(subst $$(space),$$(comma),$(2)) --crossings $$(subst $$(space),$$(comma),$(CROSSINGS))
endef

# sdm's modulator last: at trtol 1 it took 35 to 42 minutes a run, nine runs sharing 8 cores
$(eval $(call crossing_runs,$(CROSSINGS_DIR),$(CROSSING_BENCHES)))
$(eval $(call crossing_runs,$(CROSSINGS3_DIR),$(CROSSING_BENCHES3)))

# Three fixed-seed mismatch samples of the whole modulator at tt, and the nominal run beside them, two at a time:
# (target, configuration, bench, folder)
define mismatch_runs
$(1): $(2)
	@mkdir -p $(4)
	signoff sim $(2) $(3) --corner tt --samples 3 -j 2 --out $(4)/runs \
		> $(4)/runs.log 2>&1; echo "signoff sim exit $$$$?" >> $(4)/runs.log
	$$(PYTHON) tools/mismatch_table.py $(4)/runs.log $(4)/runs $(3) tt --samples 3 --out $(4)/summary.md
endef

$(eval $(call mismatch_runs,modulator-mismatch,$(CROSSINGS_CONFIG),modulator,build/modulator_mismatch))
$(eval $(call mismatch_runs,modulator3-mismatch,$(CROSSINGS3_CONFIG),modulator3,build/modulator3_mismatch))
