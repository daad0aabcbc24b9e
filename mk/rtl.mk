RTL_SOURCES := $(wildcard rtl/*.sv)

.PHONY: rtl-lint rtl-synth

rtl-lint: $(RTL_SOURCES)
	verilator --lint-only -Wall --top-module agarin_logic $(RTL_SOURCES)
	iverilog -g2012 -o /dev/null -s agarin_logic $(RTL_SOURCES)

rtl-synth: $(RTL_SOURCES) rtl/synth.ys
	mkdir -p build/rtl/synth
	yosys -q -l build/rtl/synth/yosys.log -s rtl/synth.ys
