MODEL_TT_BLOCKS ?= build/signoff/agarin.sim.model/spec/model/tt/blocks.json
MODEL_TT_RUN ?= the blocks.json of the model bench at tt

.PHONY: model-tt-set logic training-plot

model-tt-set: venv
	$(PYTHON) tb/model_set.py $(MODEL_TT_BLOCKS) tests/cases/model_tt.json --run "$(MODEL_TT_RUN)"

logic: venv
	$(PYTHON) -m agarin.logic_bench

training-plot: venv
	$(PYTHON) tb/plot_training.py tests/cases/model_tt.json doc/plots/training_tt.png
