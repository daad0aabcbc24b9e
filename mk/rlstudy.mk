RL_STUDY_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
RL_STUDY_CELLS := $(wildcard studies/return_loss/xschem/*.sch)

.PHONY: rl-study rl-study-netlist rl-study-table rl-study-test

rl-study-netlist: $(RL_STUDY_CELLS:studies/return_loss/xschem/%.sch=build/rlstudy/netlist/%.spice)

build/rlstudy/netlist/%.spice: studies/return_loss/xschem/%.sch studies/return_loss/xschem/agarin_ind.sym scripts/netlist.py
	python3 scripts/netlist.py $< --out build/rlstudy/netlist --cwire $(CWIRE)

# One corner at a time, each run keeping two ngspice processes busy. signoff exits non-zero when an
# attempt misses 10 dB, which is a finding here, so a corner counts as run when its bench wrote
# rl_study.json, and the table stops on any corner without one.
rl-study: venv netlist rl-study-netlist
	@for corner in $(RL_STUDY_CORNERS); do \
	  rm -rf build/rlstudy/$$corner; \
	  signoff sim studies/return_loss/rlstudy.toml study --corner $$corner --out build/rlstudy/$$corner \
	    > build/rlstudy/$$corner.log 2>&1; \
	  cat build/rlstudy/$$corner.log; \
	done
	@$(PYTHON) studies/return_loss/rl_study.py --table build/rlstudy > build/rlstudy/tables.txt; \
	status=$$?; cat build/rlstudy/tables.txt; exit $$status

rl-study-table: venv
	$(PYTHON) studies/return_loss/rl_study.py --table build/rlstudy

rl-study-test: venv rl-study-netlist
	$(PYTHON) -m pytest -q studies/return_loss
