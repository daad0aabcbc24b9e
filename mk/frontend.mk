FRONTEND_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

.PHONY: frontend

# one corner at a time, since each run keeps two ngspice processes busy
frontend: venv netlist
	for corner in $(FRONTEND_CORNERS); do \
		signoff sim signoff/agarin.toml frontend --corner $$corner --out build/signoff/frontend_$$corner || exit 1; \
	done
