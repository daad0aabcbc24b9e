DATASHEET_RUN ?= build/signoff/agarin/spec
DATASHEET_RUN_NAME ?= the run of $(shell git rev-parse --short HEAD)

.PHONY: datasheet-results

# rewrites the results table of doc/datasheet.rst from a sign-off run folder
datasheet-results: venv
	$(PYTHON) scripts/datasheet_results.py --run '$(DATASHEET_RUN_NAME)' $(DATASHEET_RUN)
