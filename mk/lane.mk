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

# LANE_RUN is a sign-off folder holding lane/CORNER runs, and LANE_RUN_NAME names the run that made it
LANE_RUN ?= build/signoff/agarin/spec
LANE_RUN_NAME ?= the run of $(shell git rev-parse --short HEAD)
EYE_CORNERS ?= tt ss_cold ss_hot

lane-eye: venv
	for corner in $(EYE_CORNERS); do \
	  bits=$$(grep -h '^bits = ' $(LANE_RUN)/lane/$$corner/command.log | cut -d' ' -f3); \
	  $(PYTHON) scripts/plot_eye.py $(LANE_RUN)/lane/$$corner --out doc/plots/eye_$$corner.png \
	    --title "slicer-input eye at $$corner, schematic lane of $(LANE_RUN_NAME), $$bits bits compared" || exit 1; \
	done
