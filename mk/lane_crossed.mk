LANE_CROSSED_CORNERS ?= $(shell python3 scripts/lane_crossed.py corners)
LANE_CROSSED_JOBS ?= 1
LANE_CROSSED := build/lane_crossed

.PHONY: lane-crossed lane-crossed-runs lane-crossed-page

# LANE_CROSSED_JOBS lanes at a time, each with its own folder. Each corner's folder keeps the commit and
# the netlist checksums beside the run, in run.txt, because signoff empties its own output folder (sim/) first.
lane-crossed: venv netlist
	@test -n "$(LANE_CROSSED_CORNERS)" || { echo "lane-crossed: no crossed corner"; exit 1; }
	@status=0; $(MAKE) -k -j$(LANE_CROSSED_JOBS) lane-crossed-runs || status=1; \
	$(PYTHON) scripts/lane_crossed.py page || status=1; \
	if [ $$status != 0 ]; then echo "lane-crossed: a run or the page failed"; exit 1; fi

lane-crossed-runs: $(LANE_CROSSED_CORNERS:%=$(LANE_CROSSED)/%/done)

$(LANE_CROSSED)/%/done:
	@run=$(@D); rm -rf $$run; mkdir -p $$run; \
	{ git rev-parse HEAD; git status --short -- agarin xschem studies scripts signoff; date -u; \
	  md5sum build/netlist/*.spice; } > $$run/run.txt; \
	signoff sim studies/crossed.toml lane --corner $* --out $$run/sim > $$run/sim.log 2>&1; status=$$?; \
	{ date -u; md5sum build/netlist/*.spice; } >> $$run/run.txt; \
	grep -h " = " $$run/sim/spec/lane/$*/command.log 2>/dev/null | grep -v "^blocks_" | sed "s/^/$*: /"; \
	if [ $$status != 0 ]; then echo "lane-crossed: $* failed, signoff exit $$status"; exit 1; fi; \
	touch $@

lane-crossed-page: venv
	$(PYTHON) scripts/lane_crossed.py page
