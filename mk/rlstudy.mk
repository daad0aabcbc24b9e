RL_STUDY_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
RL_STUDY_CELLS := $(wildcard studies/return_loss/xschem/*.sch)

.PHONY: rl-study rl-study-netlist rl-study-table rl-study-test

rl-study-netlist: $(RL_STUDY_CELLS:studies/return_loss/xschem/%.sch=build/rlstudy/netlist/%.spice)

build/rlstudy/netlist/%.spice: studies/return_loss/xschem/%.sch studies/return_loss/xschem/agarin_ind.sym scripts/netlist.py
	python3 scripts/netlist.py $< --out build/rlstudy/netlist --cwire $(CWIRE)

# one corner at a time; each run keeps two ngspice processes busy
rl-study: venv netlist rl-study-netlist
	@failed=""; for corner in $(RL_STUDY_CORNERS); do \
	  rm -rf build/rlstudy/$$corner; \
	  signoff sim studies/return_loss/rlstudy.toml study --corner $$corner --out build/rlstudy/$$corner \
	    > build/rlstudy/$$corner.log 2>&1 || failed="$$failed $$corner"; \
	  cat build/rlstudy/$$corner.log; \
	done; \
	if [ -n "$$failed" ]; then echo "rl-study: failed at$$failed"; exit 1; fi
	$(PYTHON) studies/return_loss/rl_study.py --table build/rlstudy | tee build/rlstudy/tables.txt

rl-study-table: venv
	$(PYTHON) studies/return_loss/rl_study.py --table build/rlstudy

rl-study-test: venv
	$(PYTHON) -m pytest -q studies/return_loss
