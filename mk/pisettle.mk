PI_SCREEN := build/wireload/pi_screen
PI_SCREEN_ATTEMPTS := original current $(basename $(notdir $(wildcard studies/wire_load/attempts/*.patch)))
# the block that the study ran, before its bias-line capacitor
PI_SCREEN_ORIGINAL := 81f8c41
# pi bench corner folders at 0.30 fF, as spec/pi/<corner> under each corner's run
PI_SCREEN_RUNS ?= build/wireload/sim/pi

.PHONY: wireload-pi-screen

# each attempt patched onto its own copy of xschem/, with agarin_pi taken from the commit that the patch names,
# and netlisted at 0.30 fF, then screened against the pi runs at both slow corners, one ngspice process at a time
wireload-pi-screen: venv
	@failed=""; \
	for name in $(PI_SCREEN_ATTEMPTS); do \
	  patch=studies/wire_load/attempts/$$name.patch; \
	  rm -rf $(PI_SCREEN)/$$name && mkdir -p $(PI_SCREEN)/$$name && cp -r xschem $(PI_SCREEN)/$$name/; \
	  case $$name in \
	    original) block=$(PI_SCREEN_ORIGINAL) ;; \
	    current) block= ;; \
	    *) block=$$(sed -n 's/^It applies to agarin_pi as of commit \([0-9a-f]*\).*/\1/p' $$patch); \
	       [ -n "$$block" ] || { echo "wireload-pi-screen: $$patch names no block"; failed="$$failed $$name"; continue; } ;; \
	  esac; \
	  if [ -n "$$block" ]; then \
	    git show $$block:xschem/agarin_pi.sch > $(PI_SCREEN)/$$name/xschem/agarin_pi.sch || { failed="$$failed $$name"; continue; }; \
	  fi; \
	  if [ -f $$patch ]; then \
	    (cd $(PI_SCREEN)/$$name && patch -p1 -s < $(CURDIR)/$$patch) || { failed="$$failed $$name"; continue; }; \
	  fi; \
	  python3 scripts/netlist.py $(PI_SCREEN)/$$name/xschem/agarin_pi.sch --out $(PI_SCREEN)/$$name/netlist \
	    --cwire $(WIRELOAD_CWIRE) > /dev/null || { failed="$$failed $$name"; continue; }; \
	  for corner in ss_cold ss_hot; do \
	    echo "wireload-pi-screen: $$name at $$corner"; \
	    $(PYTHON) studies/wire_load/pi_settle.py $(PI_SCREEN_RUNS)/$$corner/spec/pi/$$corner --screen \
	      --pi $(PI_SCREEN)/$$name/netlist/agarin_pi.spice --out $(PI_SCREEN)/$$name/$$corner \
	      > $(PI_SCREEN)/$$name/$$corner.log 2>&1 || failed="$$failed $$name/$$corner"; \
	    grep -h "screen_settle_worst_ps\|cpu_seconds" $(PI_SCREEN)/$$name/$$corner.log; \
	  done; \
	done; \
	if [ -n "$$failed" ]; then echo "wireload-pi-screen: failed in:$$failed"; exit 1; fi
