CROSSED_CORNERS := ss_high_vdd ff_low_vdd ss_low_rc ss_low_rc_hot ff_high_rc ff_high_rc_cold ss_cold ss_hot ff_cold ff_hot
CROSSED_BENCHES := bias rl ctle_ac ctle_tran slicer pi_op pi_curve div demux setup_hold
CROSSED_SHORT_CORNERS := ss_low_rc_high_vdd ff_high_rc_low_vdd
CROSSED_SHORT_BENCHES := bias rl ctle_ac ctle_tran slicer pi_op

.PHONY: crossed crossed-test

# one bench at one corner at a time, so that the study holds a single ngspice process
crossed: venv netlist
	@mkdir -p build/crossed
	@{ git rev-parse HEAD; git status --short -- studies benches agarin xschem; date -u; md5sum build/netlist/*.spice; } > build/crossed/run.txt
	@failed=""; \
	for run in $(foreach corner,$(CROSSED_CORNERS),$(foreach bench,$(CROSSED_BENCHES),$(corner)/$(bench))) \
	           $(foreach corner,$(CROSSED_SHORT_CORNERS),$(foreach bench,$(CROSSED_SHORT_BENCHES),$(corner)/$(bench))); do \
	  corner=$${run%/*}; bench=$${run#*/}; \
	  log=build/crossed/$$corner.$$bench.log; \
	  signoff sim studies/crossed.toml $$bench --corner $$corner > $$log 2>&1 || failed="$$failed $$corner/$$bench"; \
	  cp build/signoff/crossed.sim.$$bench/spec/table.md build/crossed/$$corner.$$bench.table.md || failed="$$failed $$corner/$$bench"; \
	  cat $$log; \
	done; \
	{ date -u; md5sum build/netlist/*.spice; } >> build/crossed/run.txt; \
	if [ -n "$$failed" ]; then echo "crossed: failed or missed:$$failed"; exit 1; fi

crossed-test: venv
	$(PYTHON) -m pytest -q studies
