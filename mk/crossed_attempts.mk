CROSSED_ALL_CORNERS := ss_high_vdd ff_low_vdd ss_low_rc ss_low_rc_hot ff_high_rc ff_high_rc_cold ss_low_rc_high_vdd ff_high_rc_low_vdd ss_cold ss_hot ff_cold ff_hot
CROSSED_ATTEMPT_RUN := studies/crossed/attempt.sh

.PHONY: crossed-attempts

# one ngspice process at a time; each attempt netlists its own patched copy under build/crossed_attempts
crossed-attempts: venv
	@failed=""; \
	for name in bias_trim bias_long ctle_follower; do \
	  for bench in bias ctle_ac; do $(CROSSED_ATTEMPT_RUN) $$name $$bench $(CROSSED_ALL_CORNERS) || failed="$$failed $$name/$$bench"; done; \
	done; \
	for bench in bias ctle_ac ctle_tran_shunt slicer rl; do \
	  $(CROSSED_ATTEMPT_RUN) cm_long $$bench $(CROSSED_ALL_CORNERS) tt || failed="$$failed cm_long/$$bench"; \
	done; \
	$(CROSSED_ATTEMPT_RUN) cm_long ctle_tran ss_cold ss_hot ff_hot ff_cold ff_high_rc_low_vdd || failed="$$failed cm_long/ctle_tran"; \
	$(CROSSED_ATTEMPT_RUN) cm_long pi_curve ss_cold ss_hot tt ff_cold ff_hot || failed="$$failed cm_long/pi_curve"; \
	for bench in bias ctle_ac ctle_tran_shunt slicer rl pi_curve; do \
	  $(CROSSED_ATTEMPT_RUN) base $$bench tt || failed="$$failed base/$$bench"; \
	done; \
	$(CROSSED_ATTEMPT_RUN) base ctle_tran_shunt $(CROSSED_ALL_CORNERS) || failed="$$failed base/ctle_tran_shunt"; \
	$(CROSSED_ATTEMPT_RUN) base slicer_cm ss_cold ss_hot ss_low_rc_hot ff_hot ff_cold tt || failed="$$failed base/slicer_cm"; \
	for bench in bias ctle_ac ctle_tran ctle_tran_shunt slicer rl; do \
	  $(CROSSED_ATTEMPT_RUN) cm_stack $$bench $(CROSSED_ALL_CORNERS) tt || failed="$$failed cm_stack/$$bench"; \
	done; \
	$(CROSSED_ATTEMPT_RUN) cm_stack pi_curve ss_cold ss_hot tt ff_cold ff_hot || failed="$$failed cm_stack/pi_curve"; \
	for bench in bias ctle_ac ctle_tran; do \
	  $(CROSSED_ATTEMPT_RUN) base $$bench $(CROSSED_ALL_CORNERS) tt || failed="$$failed base/$$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "crossed-attempts: a row missed or a run failed in:$$failed"; exit 1; fi
