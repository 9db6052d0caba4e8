# Real-number model of the modulator, compiled by Verilator

VERILATOR ?= verilator
MODEL_DIR ?= build/model
MODEL_SOURCE ?= model/sdm_model.sv
# The whole model runs in one initial block, which Verilator compiles as its slow, unoptimised code;
# unrolled loops made 24 MB of C++ that took minutes to compile, so loops stay rolled and -O2 is given.
MODEL_FLAGS := --binary -Wall -Wno-DECLFILENAME --unroll-count 1 -MAKEFLAGS "OPT_SLOW=-O2 OPT_FAST=-O2"

.PHONY: model model3 model-budget

BUILD_TARGETS += model model3

model: $(MODEL_DIR)/sdm_model

$(MODEL_DIR)/sdm_model: $(MODEL_SOURCE)
	@mkdir -p $(MODEL_DIR)
	$(VERILATOR) $(MODEL_FLAGS) --Mdir $(MODEL_DIR)/obj -o ../sdm_model $< > $(MODEL_DIR)/verilator.log 2>&1 \
		|| { cat $(MODEL_DIR)/verilator.log; exit 1; }

# The third-order model of sdm3, from the same source at ORDER 3
MODEL3_DIR ?= build/model3

model3: $(MODEL3_DIR)/sdm3_model

$(MODEL3_DIR)/sdm3_model: $(MODEL_SOURCE)
	@mkdir -p $(MODEL3_DIR)
	$(VERILATOR) $(MODEL_FLAGS) -GORDER=3 --Mdir $(MODEL3_DIR)/obj -o ../sdm3_model $< > $(MODEL3_DIR)/verilator.log 2>&1 \
		|| { cat $(MODEL3_DIR)/verilator.log; exit 1; }

# SNDR of the ideal loop and of each impairment alone, from a parameter file (PARAMS=...)
model-budget: $(MODEL_DIR)/sdm_model
	@test -n "$(PARAMS)" || { echo "model-budget: give PARAMS=FILE"; exit 1; }
	$(PYTHON) model/model_run.py $(PARAMS) --out $(MODEL_DIR)/budget --budget
