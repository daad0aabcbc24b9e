SCAN_LANE := build/scan_lane
SCAN_LANE_POINTS := low_fail low_pass high_pass high_fail
SCAN_LANE_JOBS ?= 2
SCAN_LANE_WATCHED := model/timedomain.py agarin/pulse.py agarin/lane.py
SCAN_LANE_CONFIG := studies/scan_lane/scan_lane.toml

.PHONY: scan-lane scan-lane-runs scan-lane-page scan-lane-test

# the plan measures the blocks once and every lane reads its copy; SCAN_LANE_JOBS lanes at a time
scan-lane: venv netlist
	@rm -rf $(SCAN_LANE); mkdir -p $(SCAN_LANE)
	@{ git rev-parse HEAD; echo "command: make scan-lane SCAN_LANE_JOBS=$(SCAN_LANE_JOBS)"; echo "niceness: $$(nice)"; \
	  date -u; git status --short -- agarin model rtl tb xschem channel studies/scan_lane mk/scan_lane.mk; \
	  md5sum $(SCAN_LANE_WATCHED) build/netlist/*.spice; } > $(SCAN_LANE)/run.txt
	@status=0; $(MAKE) --no-print-directory -k -j$(SCAN_LANE_JOBS) scan-lane-runs || status=1; \
	{ date -u; md5sum $(SCAN_LANE_WATCHED); } >> $(SCAN_LANE)/run.txt; \
	if [ $$status = 0 ]; then $(PYTHON) studies/scan_lane/scan_lane.py page || status=1; fi; \
	if [ $$status != 0 ]; then echo "scan-lane: the plan, a lane or the page failed"; exit 1; fi

scan-lane-runs: $(SCAN_LANE_POINTS:%=$(SCAN_LANE)/%/done)

$(SCAN_LANE)/plan/done:
	@run=$(@D); rm -rf $$run; mkdir -p $$run; \
	command="signoff sim $(SCAN_LANE_CONFIG) plan --corner tt --out $$run/sim"; \
	{ echo "$$command"; date -u; md5sum $(SCAN_LANE_WATCHED); } > $$run/run.txt; \
	$$command > $$run/sim.log 2>&1; status=$$?; \
	{ date -u; md5sum $(SCAN_LANE_WATCHED); } >> $$run/run.txt; \
	grep -h " = " $$run/sim/spec/plan/tt/command.log 2>/dev/null | grep -v "^model_log10_ber_" | sed "s/^/plan: /"; \
	if [ $$status != 0 ]; then echo "scan-lane: the plan failed, signoff exit $$status"; exit 1; fi; \
	touch $@

$(SCAN_LANE_POINTS:%=$(SCAN_LANE)/%/done): $(SCAN_LANE)/%/done: $(SCAN_LANE)/plan/done
	@run=$(@D); rm -rf $$run; mkdir -p $$run; \
	command="signoff sim $(SCAN_LANE_CONFIG) lane --corner tt -D point=$* -D plan=$(SCAN_LANE)/plan/sim/spec/plan/tt --out $$run/sim"; \
	{ echo "$$command"; date -u; md5sum $(SCAN_LANE_WATCHED); } > $$run/run.txt; \
	$$command > $$run/sim.log 2>&1; status=$$?; \
	{ date -u; md5sum $(SCAN_LANE_WATCHED); } >> $$run/run.txt; \
	grep -h " = " $$run/sim/spec/lane/tt/command.log 2>/dev/null | sed "s/^/$*: /"; \
	if [ $$status != 0 ]; then echo "scan-lane: the lane at $* failed, signoff exit $$status"; exit 1; fi; \
	touch $@

scan-lane-page: venv
	$(PYTHON) studies/scan_lane/scan_lane.py page

scan-lane-test: venv
	$(PYTHON) -m pytest -q studies/scan_lane
