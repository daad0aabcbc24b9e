FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = agarin_logic
export DESIGN_NICKNAME = agarin_logic
export PLATFORM = asap7

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -DAGARIN_ASAP7_CELLS
export SDC_FILE = $(FLOW_DIR)/agarin_logic.sdc

# synthesis at the slow corner, repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Adders are left to abc's speed mapping, without the platform's full-adder cells. Those
# cells are slow at the slow corner and abc cannot restructure across them, and they held
# the phase detector's sums and the vote's compare, the word clock's longest paths.
export ADDER_MAP_FILE =

# a port buffer on wck makes the tree builder take the word clock as already buffered and
# skip it, so only inputs get port buffers
export BUFFER_PORTS_ARGS = -inputs

# timing-driven global placement aborts in OpenSTA's required-time search (an out-of-range
# index during rebuffering, open upstream), so placement is wirelength-driven
export GPL_TIMING_DRIVEN = 0

# floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60

# margins in ps, the SDC's unit
export HOLD_SLACK_MARGIN = 15
export SETUP_SLACK_MARGIN = 5

# setup repair after cts runs ahead of hold repair, and 0 leaves hold repair alone. The RTL
# of commit ea4a09b (21,699 cells in the CI run of commit fea486b) was routed with hold
# repair alone, because it failed setup by about 1.9 ns at the slow corner, and setup repair
# after cts, over every failing endpoint, over the worst 5 % or over the worst one, ran for
# more than five minutes and moved the worst slack by less than 0.1 ns. The restructured RTL
# of commit abfca7b gave the same: after 827 iterations in about six minutes, setup repair
# after cts had moved the worst slack at the slow corner from -181 to -177 ps, so it stays off.
export AGARIN_CTS_REPAIR_SETUP ?= 0

# no repair after global routing
export SKIP_INCREMENTAL_REPAIR = 1

# rstb clears the registers that gate wck, so it reaches the clock ahead of the port budgets'
# reference pin, and the stock metrics' report_checks -from the inputs runs for minutes at
# every step. The final hook writes the area metrics instead.
export SKIP_REPORT_METRICS = 1

# flow/run.py writes both hooks into the run folder. The SDC is sourced again after cts,
# because the port budgets count from the built tree's mean arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export AGARIN_SDC := $(SDC_FILE)
export POST_CTS_TCL = $(WORK_HOME)/hooks/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(WORK_HOME)/hooks/corner_report.tcl
