JTOL_FREQUENCIES ?= 0.1 0.3 1 3 10 30 100
JTOL_JOBS ?= 1
JTOL_CURVE := build/jtol_curve
JTOL_BLOCKS := $(JTOL_CURVE)/blocks/spec/jtol_blocks/tt/blocks.json
JTOL_WATCHED := model/timedomain.py agarin/pulse.py

.PHONY: jtol-curve jtol-curve-runs jtol-plot jtol-test

# the blocks are measured once at tt through signoff, in their own folder, and every frequency
# reads that file; the bench then runs directly, JTOL_JOBS frequencies at a time
jtol-curve: venv netlist
	@rm -rf $(JTOL_CURVE); mkdir -p $(JTOL_CURVE)
	@{ git rev-parse HEAD; git status --short -- agarin model tb rtl scripts; date -u; \
	  md5sum $(JTOL_WATCHED); } > $(JTOL_CURVE)/run.txt
	$(PYTHON) scripts/plot_jtol.py config $(JTOL_CURVE)/agarin.toml
	@signoff sim $(JTOL_CURVE)/agarin.toml jtol_blocks --corner tt --out $(JTOL_CURVE)/blocks \
	  > $(JTOL_CURVE)/blocks.log 2>&1 || { cat $(JTOL_CURVE)/blocks.log; echo "jtol-curve: no blocks"; exit 1; }
	@status=0; $(MAKE) -k -j$(JTOL_JOBS) jtol-curve-runs || status=1; \
	$(PYTHON) scripts/plot_jtol.py results $(JTOL_CURVE) $(JTOL_FREQUENCIES) --out $(JTOL_CURVE)/results.json \
	  --command "make jtol-curve JTOL_JOBS=$(JTOL_JOBS) JTOL_FREQUENCIES='$(JTOL_FREQUENCIES)'" || status=1; \
	if [ $$status != 0 ]; then echo "jtol-curve: a run or the results failed"; exit 1; fi
	@date -u >> $(JTOL_CURVE)/run.txt
	$(MAKE) jtol-plot

# redraws the plot from the last curve's results, which name their commit
jtol-plot: venv
	$(PYTHON) scripts/plot_jtol.py plot $(JTOL_CURVE)/results.json --out doc/plots/jitter_tolerance.png

jtol-curve-runs: $(JTOL_FREQUENCIES:%=$(JTOL_CURVE)/%mhz/done)

$(JTOL_CURVE)/%mhz/done:
	@run=$(@D); rm -rf $$run; mkdir -p $$run; \
	{ date -u; md5sum $(JTOL_WATCHED); } > $$run/run.txt; \
	SIGNOFF_CORNER=tt SIGNOFF_DIR=$$run $(PYTHON) -m agarin.jtol_bench --sj-mhz $* --blocks $(JTOL_BLOCKS) \
	  > $$run/jtol.log 2>&1; status=$$?; \
	{ date -u; md5sum $(JTOL_WATCHED); } >> $$run/run.txt; \
	grep -h "^step \|^result\|^jtol_\|^cpu_seconds" $$run/jtol.log | sed "s/^/$* MHz: /"; \
	if [ $$status != 0 ]; then tail -3 $$run/jtol.log; echo "jtol-curve: $* MHz failed, exit $$status"; exit 1; fi; \
	touch $@

jtol-test: venv
	$(PYTHON) -m pytest -q tests/test_jtol_bench.py
