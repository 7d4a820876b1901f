# Real-number model: Verilator build and the model rows on the typical parameter file

MODEL_PARAMS ?= tests/cases/model_params_tt.txt
MODEL_RUN ?= build/model/tt

.PHONY: model model-plot

model:
	$(PYTHON) model/run.py --params $(MODEL_PARAMS) --run $(MODEL_RUN)

# from the last make model
model-plot:
	$(PYTHON) model/plot_spur.py $(MODEL_RUN)/preset_24_010000.edges doc/plots/model_spur_tt.png \
	  "model, typical parameter file, FCW 24.01: edge error and its spectrum"
