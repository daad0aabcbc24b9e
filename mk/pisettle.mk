PI_SCREEN := build/wireload/pi_screen
PI_SCREEN_ATTEMPTS := original $(basename $(notdir $(wildcard studies/wire_load/attempts/*.patch)))
# the attempts apply to the block before its bias-line capacitor
PI_SCREEN_BLOCK := 81f8c41

.PHONY: wireload-pi-screen

# each attempt patched onto its own copy of xschem/ and netlisted at 0.30 fF, then screened against the
# study's pi runs at both slow corners, one ngspice process at a time (about 2 CPU minutes a screen)
wireload-pi-screen: venv
	@failed=""; \
	for name in $(PI_SCREEN_ATTEMPTS); do \
	  rm -rf $(PI_SCREEN)/$$name && mkdir -p $(PI_SCREEN)/$$name && cp -r xschem $(PI_SCREEN)/$$name/; \
	  git show $(PI_SCREEN_BLOCK):xschem/agarin_pi.sch > $(PI_SCREEN)/$$name/xschem/agarin_pi.sch || { failed="$$failed $$name"; continue; }; \
	  if [ $$name != original ]; then \
	    (cd $(PI_SCREEN)/$$name && patch -p1 -s < $(CURDIR)/studies/wire_load/attempts/$$name.patch) || { failed="$$failed $$name"; continue; }; \
	  fi; \
	  python3 scripts/netlist.py $(PI_SCREEN)/$$name/xschem/agarin_pi.sch --out $(PI_SCREEN)/$$name/netlist \
	    --cwire $(WIRELOAD_CWIRE) > /dev/null || { failed="$$failed $$name"; continue; }; \
	  for corner in ss_cold ss_hot; do \
	    echo "wireload-pi-screen: $$name at $$corner"; \
	    $(PYTHON) studies/wire_load/pi_settle.py build/wireload/sim/pi/$$corner/spec/pi/$$corner --screen \
	      --pi $(PI_SCREEN)/$$name/netlist/agarin_pi.spice --out $(PI_SCREEN)/$$name/$$corner \
	      > $(PI_SCREEN)/$$name/$$corner.log 2>&1 || failed="$$failed $$name/$$corner"; \
	    grep -h "screen_worst_move_ps\|cpu_seconds" $(PI_SCREEN)/$$name/$$corner.log; \
	  done; \
	done; \
	if [ -n "$$failed" ]; then echo "wireload-pi-screen: failed in:$$failed"; exit 1; fi
