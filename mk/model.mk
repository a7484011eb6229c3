# Real-number model of the modulator around the real controller, in Verilator
MODEL_SOURCES := model/model_params.sv model/model_noise.sv model/int1_model.sv model/int2_model.sv \
	model/adder_model.sv model/comparator_model.sv model/modulator_model.sv model/model_run.sv
MODEL_BIN := build/model/model_run

.PHONY: model model-dc-sweep

model: $(MODEL_BIN)

$(MODEL_BIN): $(MODEL_SOURCES) $(RTL_SOURCES)
	mkdir -p build/model
	$(VERILATOR) --binary --timing -Irtl --top-module model_run \
		--Mdir build/model/obj --build-jobs 2 -o ../model_run \
		$(MODEL_SOURCES) rtl/ctrl.sv >build/model/verilator.build.log

# DC sweep over +/-0.8 V at both speeds with the input offset at -1, 0 and +1 mV (D4), and the
# peak of x1 and x2 at each point (D5). PARAMS may name the parameter file of a block run.
PARAMS ?= tests/cases/model_ideal.params
model-dc-sweep: venv $(MODEL_BIN)
	mkdir -p build/model/dc
	$(PYTHON) -m dolmen.model dc $(PARAMS) build/model/dc/dc_sweep.csv
