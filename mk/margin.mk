MARGIN_FULL := build/margin/full
MARGIN_RUN := build/signoff/agarin.sim.margin/spec/margin/tt
MARGIN_COMMIT ?= $(shell git rev-parse --short HEAD)

.PHONY: margin margin-ppm margin-full margin-test margin-plot

margin: venv netlist
	signoff sim signoff/agarin.toml margin --corner tt

# the +200 ppm width from two short walks across the edges (row margin_scan_ppm)
margin-ppm: venv netlist
	signoff sim signoff/agarin.toml margin_ppm --corner tt

# the scan over offsets 0 to 32 at tt, outside CI; offsets 31 and 32 keep under 10 ps of late
# capture margin at tt, so this run is for the record and never for a row
margin-full: venv netlist
	@mkdir -p $(MARGIN_FULL)
	@{ git rev-parse HEAD; git status --short -- agarin model tb rtl; date -u; } > $(MARGIN_FULL)/run.txt
	AGARIN_MARGIN_CLAMP=0,32 signoff sim signoff/agarin.toml margin --corner tt > $(MARGIN_FULL)/tt.log 2>&1; \
	  status=$$?; rm -rf $(MARGIN_FULL)/run_tt; cp -r $(MARGIN_RUN) $(MARGIN_FULL)/run_tt; \
	  date -u >> $(MARGIN_FULL)/run.txt; cat $(MARGIN_FULL)/tt.log; grep -v "^scan_count\|^scan_log\|^model_log\|^model_errors\|^phase_rms" $(MARGIN_FULL)/run_tt/command.log; exit $$status

margin-test: venv
	$(PYTHON) -m pytest -q tests/test_margin.py tests/test_margin_bench.py tests/test_margin_ppm_bench.py

# MARGIN_COMMIT names the commit that the plotted run was made from
margin-plot: venv
	$(PYTHON) tb/plot_bathtub.py $(MARGIN_RUN)/bathtub.json doc/plots/bathtub_tt.png \
		--run "margin bench at tt (signoff sim at $(MARGIN_COMMIT))"
