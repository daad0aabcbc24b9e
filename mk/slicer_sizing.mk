SIZING_RUN := studies/slicer_sizing/attempt.sh

.PHONY: slicer-sizing

# base is the schematic as it is (16-fin tail), tail7 the first pass's sizing; one attempt at a time, each bench on three cores; a missed row is expected of most attempts, so only a
# run that gave no figure fails the target
slicer-sizing: venv
	@failed=""; \
	run() { $(SIZING_RUN) "$$@" | tee -a build/slicer_sizing/summary.txt; \
	  if grep -q "not measured\|ERROR" build/slicer_sizing/$$1/$$2/*.log; then failed="$$failed $$1/$$2"; fi; }; \
	mkdir -p build/slicer_sizing; : > build/slicer_sizing/summary.txt; \
	for name in tail7 tail10 tail14 base tail20 tail14_latch24 nand8; do run $$name slicer ss_hot || true; done; \
	for name in tail7 tail14 base tail14_latch24; do run $$name slicer ss_cold || true; done; \
	for name in tail7 tail14 base tail20 tail14_latch24; do run $$name screen ss_hot || true; done; \
	for name in base tail14_latch24; do run $$name offset ss_hot ss_cold || true; done; \
	if [ -n "$$failed" ]; then echo "slicer-sizing: no figure from:$$failed"; exit 1; fi
