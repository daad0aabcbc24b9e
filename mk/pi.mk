PI_CORNER ?= ss_hot
PI_RUN := build/signoff/agarin.sim.pi/spec/pi/$(PI_CORNER)
PI_COMMIT ?= $(shell git rev-parse --short HEAD)

.PHONY: pi pi-plot

pi: venv netlist
	signoff sim signoff/agarin.toml pi --corner $(PI_CORNER)

# PI_COMMIT names the commit that the plotted run was made from
pi-plot: venv
	$(PYTHON) scripts/plot_pi.py $(PI_RUN) --out doc/plots/pi_curves.png \
		--title "interpolator curves, schematic, pi bench at $(PI_CORNER) (signoff sim at $(PI_COMMIT)), 64 codes a curve"
