PYTHON ?= .venv/bin/python
CELLS := term ctle slicer pi div ediv demux bias ckbuf
SCHEMATICS := $(CELLS:%=xschem/agarin_%.sch) xschem/agarin_lane.sch
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/netlist/%.spice)
CWIRE ?= 0.15f

.PHONY: all venv netlist channel test lane signoff clean

all: netlist

venv: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym scripts/netlist.py $(wildcard xschem/symbols/*.sym)
	python3 scripts/netlist.py $< --out build/netlist --cwire $(CWIRE)

# the lane top takes its port lists from the cells' symbols
build/netlist/agarin_lane.spice: $(CELLS:%=xschem/agarin_%.sym)

channel: venv
	$(PYTHON) -m channel.fit

test: venv netlist rl-study-netlist
	$(PYTHON) -m pytest -q tests studies

lane: venv netlist
	signoff sim signoff/agarin.toml lane --corner tt

signoff: venv netlist
	signoff run signoff/agarin.toml

clean:
	rm -rf build

include $(wildcard mk/*.mk)
