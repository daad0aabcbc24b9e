.PHONY: model-test model-eye

model-test: venv
	$(PYTHON) -m pytest -q tests/test_model_*.py

# make model-eye BLOCKS=path/to/blocks.json
model-eye: venv
	@test -n "$(BLOCKS)" || { echo "model-eye: set BLOCKS to a block measurement file"; exit 1; }
	$(PYTHON) -m model $(BLOCKS)
