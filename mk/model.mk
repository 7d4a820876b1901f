# Real-number model: Verilator build and the model rows on the typical parameter file

MODEL_PARAMS ?= tests/cases/model_params_tt.txt
MODEL_RUN ?= build/model/tt

.PHONY: model

model:
	$(PYTHON) model/run.py --params $(MODEL_PARAMS) --run $(MODEL_RUN)
