###############################################################################
# Created by write_sdc
###############################################################################
current_design agarin_logic
create_clock -name ck2 -period 500.0000 [get_ports {ck2}]
set_load -pin_load 0.5000 [get_ports {pie_w[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
