LANE_CROSSED_CORNERS ?= $(shell python3 scripts/lane_crossed.py corners)

.PHONY: lane-crossed lane-crossed-page

# one lane at a time. Each corner's folder keeps the commit and the netlist checksums beside the
# run, in run.txt, because signoff empties its own output folder (sim/) first.
lane-crossed: venv netlist
	@test -n "$(LANE_CROSSED_CORNERS)" || { echo "lane-crossed: no crossed corner"; exit 1; }
	@failed=""; for corner in $(LANE_CROSSED_CORNERS); do \
	  run=build/lane_crossed/$$corner; rm -rf $$run; mkdir -p $$run; \
	  { git rev-parse HEAD; git status --short -- agarin xschem studies scripts signoff; date -u; \
	    md5sum build/netlist/*.spice; } > $$run/run.txt; \
	  signoff sim studies/crossed.toml lane --corner $$corner --out $$run/sim > $$run/sim.log 2>&1 \
	    || failed="$$failed $$corner"; \
	  { date -u; md5sum build/netlist/*.spice; } >> $$run/run.txt; \
	  grep -h " = " $$run/sim/spec/lane/$$corner/command.log 2>/dev/null | grep -v "^blocks_"; \
	done; \
	$(PYTHON) scripts/lane_crossed.py page || failed="$$failed page"; \
	if [ -n "$$failed" ]; then echo "lane-crossed: failed:$$failed"; exit 1; fi

lane-crossed-page: venv
	$(PYTHON) scripts/lane_crossed.py page
