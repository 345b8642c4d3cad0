# Hodra model build

VERILATOR ?= verilator

MODEL_BUILD := build/model
MODEL_SOURCES := model/hodra_model_pkg.sv rtl/hodra_sequencer.sv model/hodra_model.sv
MODEL_RUN := $(MODEL_BUILD)/run/hodra_model_run
MODEL_TRIM := $(MODEL_BUILD)/trim/hodra_trim_task
MODEL_CASE := tests/cases/model_params_nominal.txt

# one compiler job and one thread, at Verilator's own -Os
MODEL_FLAGS := --binary --timing --no-sched-zero-delay -j 1 --threads 1

define verilate_model
	@mkdir -p $(@D)
	$(VERILATOR) $(MODEL_FLAGS) --Mdir $(@D) --top-module $(@F) -o $(@F) $(MODEL_SOURCES) $< \
	  > $(@D)/build.log 2>&1 || { tail -n 30 $(@D)/build.log; exit 1; }
endef

.PHONY: model model-test

all: model
test: model-test

model: $(MODEL_RUN) $(MODEL_TRIM)

$(MODEL_RUN): model/hodra_model_run.sv $(MODEL_SOURCES) model/model.mk
	$(verilate_model)

$(MODEL_TRIM): model/hodra_trim_task.sv $(MODEL_SOURCES) model/model.mk
	$(verilate_model)

# trim the synthetic case through the driver, as a sign-off bench would
model-test: model venv
	set -o pipefail; $(PYTHON) scripts/model.py trim --params $(MODEL_CASE) --noise off | tee $(MODEL_BUILD)/model-test.log
	@grep -qx 'offset_code = 13' $(MODEL_BUILD)/model-test.log && grep -qx 'gain_code = 6' $(MODEL_BUILD)/model-test.log || \
	  { echo "model-test: the trim of $(MODEL_CASE) did not pick offset code 13 and gain code 6"; exit 1; }
