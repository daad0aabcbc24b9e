RL_CORNERS ?= tt ss_cold ss_hot ff_cold ff_hot
SLOW_CORNERS ?= ss_cold ss_hot

.PHONY: blocks blocks-rl blocks-slicer blocks-offset blocks-test

blocks: blocks-rl blocks-slicer blocks-offset

blocks-rl: venv netlist
	status=0; for corner in $(RL_CORNERS); do signoff sim signoff/agarin.toml rl --corner $$corner || status=1; done; exit $$status

blocks-slicer: venv netlist
	status=0; for corner in $(SLOW_CORNERS); do signoff sim signoff/agarin.toml slicer --corner $$corner || status=1; done; exit $$status

# about 5 CPU minutes a corner
blocks-offset: venv netlist
	status=0; for corner in $(SLOW_CORNERS); do signoff sim signoff/agarin.toml offset --corner $$corner || status=1; done; exit $$status

blocks-test: venv netlist
	$(PYTHON) -m pytest -q tests/test_rl.py tests/test_bench_slicer.py tests/test_offset_bench.py
