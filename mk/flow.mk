.PHONY: flow flow-plot

flow: venv
	$(PYTHON) flow/run.py

build/flow/routed_logic.png:
	$(MAKE) flow

flow-plot: build/flow/routed_logic.png
	cp $< doc/plots/routed_logic.png
