WIRELOAD := build/wireload
WIRELOAD_CWIRE ?= 0.30f
WIRELOAD_JOBS ?= 3
WIRELOAD_BASE ?= build/signoff/agarin/spec/values.csv
WIRELOAD_BASE_RUN ?= the clean-clone CI run of commit babf657 (``.ci/run``, ``signoff run signoff/agarin.toml``)
WIRELOAD_NETLISTS := $(SCHEMATICS:xschem/%.sch=$(WIRELOAD)/netlist/%.spice)

# each bench at the corners of its rows, longest first so that make -j starts them early
WIRELOAD_RUNS ?= $(foreach corner,tt ss_cold ss_hot ff_cold ff_hot,lane/$(corner)) \
                 $(foreach corner,tt ss_cold ss_hot ff_cold ff_hot,model/$(corner)) \
                 margin/tt margin_ppm/tt \
                 $(foreach corner,tt ss_cold ss_hot ff_cold ff_hot,pi/$(corner)) \
                 $(foreach corner,ss_cold ss_hot,offset/$(corner)) \
                 $(foreach corner,tt ss_cold ss_hot ff_cold ff_hot,rl/$(corner)) \
                 $(foreach corner,ss_cold ss_hot,slicer/$(corner))

.PHONY: wireload wireload-netlist wireload-runs wireload-table wireload-test wireload-pi-settle wireload-margin-trace

wireload: venv
	$(MAKE) -k -j$(WIRELOAD_JOBS) wireload-runs
	$(MAKE) wireload-table

wireload-netlist: $(WIRELOAD_NETLISTS)

$(WIRELOAD)/netlist/%.spice: xschem/%.sch xschem/%.sym scripts/netlist.py $(wildcard xschem/symbols/*.sym)
	python3 scripts/netlist.py $< --out $(WIRELOAD)/netlist --cwire $(WIRELOAD_CWIRE)

$(WIRELOAD)/run.txt: | $(WIRELOAD_NETLISTS)
	{ git rev-parse HEAD; git status --short -- xschem agarin benches channel model signoff scripts; \
	  date -u; md5sum $(WIRELOAD_NETLISTS); } > $@

wireload-runs: $(WIRELOAD_RUNS:%=$(WIRELOAD)/runs/%.done)

# A run is done once signoff has written its values, whatever its verdict, because a missed limit is a
# finding of the study. Delete the .done file to run it again.
$(WIRELOAD)/runs/%.done: | $(WIRELOAD_NETLISTS) $(WIRELOAD)/run.txt
	@mkdir -p $(@D)
	@{ git rev-parse HEAD; date -u; git status --short -- agarin benches channel model signoff; \
	   md5sum $(WIRELOAD_NETLISTS); echo "AGARIN_PI_DWELL_CYCLES=$${AGARIN_PI_DWELL_CYCLES:-3}"; } > $(WIRELOAD)/runs/$*.commit
	@echo "wireload: $(*D) at $(*F)"
	@signoff sim signoff/agarin.toml $(*D) --corner $(*F) -D netlist=$(WIRELOAD)/netlist \
	  --out $(WIRELOAD)/sim/$(*D)/$(*F) > $(WIRELOAD)/runs/$*.log 2>&1; echo $$? > $(WIRELOAD)/runs/$*.status
	@{ echo "wire load in the run's netlists:"; \
	   grep -ho 'Cwire_[0-9]* .*' $(WIRELOAD)/sim/$(*D)/$(*F)/netlists/*.spice | awk '{print $$4}' | sort | uniq -c; \
	   grep -h 'lane top:' $(WIRELOAD)/sim/$(*D)/$(*F)/spec/$(*D)/$(*F)/command.log 2>/dev/null; true; } >> $(WIRELOAD)/runs/$*.log
	@test -f $(WIRELOAD)/sim/$(*D)/$(*F)/spec/values.csv || { echo "wireload: $* wrote no values"; exit 1; }
	@echo "wireload: $* done, signoff exit $$(cat $(WIRELOAD)/runs/$*.status)"
	@touch $@

# copied once from the last `make signoff` (or WIRELOAD_BASE), since a later run empties its folder
$(WIRELOAD)/base/values.csv:
	@mkdir -p $(@D)
	cp $(WIRELOAD_BASE) $@

wireload-table: venv $(WIRELOAD)/base/values.csv
	$(PYTHON) studies/wire_load/table.py signoff/agarin.toml --base $(WIRELOAD)/base/values.csv \
	  --base-run '$(WIRELOAD_BASE_RUN)' --study $(WIRELOAD) --out doc/wire_load.rst

wireload-test: venv
	$(PYTHON) -m pytest -q studies/wire_load

# the interpolator's settling over its first codes at ss_cold with the base wire load put back on chosen
# nets, and the worst settle of every edge over the whole slow-corner curves of the study and of the base run
WIRELOAD_BASE_PI ?= $(dir $(WIRELOAD_BASE))pi

wireload-pi-settle: venv
	$(PYTHON) studies/wire_load/pi_settle.py $(WIRELOAD)/sim/pi/ss_cold/spec/pi/ss_cold \
	  --out $(WIRELOAD)/pi_settle/ss_cold --curves \
	  $(WIRELOAD)/sim/pi/ss_cold/spec/pi/ss_cold $(WIRELOAD)/sim/pi/ss_hot/spec/pi/ss_hot \
	  $(WIRELOAD_BASE_PI)/ss_cold $(WIRELOAD_BASE_PI)/ss_hot

# the margin bench again on the blocks of the study's margin run, printing the phases of its pooled
# comparison (about 15 CPU minutes of RTL and model, no ngspice)
wireload-margin-trace: venv
	$(PYTHON) studies/wire_load/margin_trace.py $(WIRELOAD)/sim/margin/tt/spec/margin/tt/blocks.json \
	  --out $(WIRELOAD)/margin_trace
