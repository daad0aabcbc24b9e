LANE_CORNERS ?= tt ss_hot ss_cold ff_cold ff_hot

.PHONY: lane-corners lane-test lane-eye

# one corner at a time: every run of the bench empties its own sign-off folder first
lane-corners: venv netlist
	@mkdir -p build/lane
	status=0; for corner in $(LANE_CORNERS); do \
	  signoff sim signoff/agarin.toml lane --corner $$corner > build/lane/$$corner.log 2>&1 || status=1; \
	  cp -r build/signoff/agarin.sim.lane/spec/lane/$$corner build/lane/run_$$corner 2>/dev/null; \
	  grep " = " build/lane/$$corner.log; \
	done; exit $$status

lane-test: venv netlist
	$(PYTHON) -m pytest -q tests/test_lane.py tests/test_codes.py tests/test_clocks.py tests/test_transmitter.py \
	  tests/test_bits.py tests/test_eye.py tests/test_energy.py tests/test_waveform.py

lane-eye: venv
	$(PYTHON) scripts/plot_eye.py build/signoff/agarin.sim.lane/spec/lane/tt --out doc/plots/eye_tt.png
