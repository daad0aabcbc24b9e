# times in ps and loads in fF, the asap7 libraries' units

# clocks
create_clock -name ck2 -period 500 [get_ports ck2]

# the word clock sits on the gate after the divide-by-2 register, because a generated
# clock on the register's own output crashes the clock-tree builder
create_generated_clock -name wck -source [get_ports ck2] -divide_by 2 \
    [get_pins deser.word_clock_gate/Y]

# clock-path random jitter of 0.3 ps rms at 14 sigma, rounded up
set_clock_uncertainty 5 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 1.0 [all_outputs]

# interpolator code pins: 4 gate fins on each weight and 26 on each sign, 0.31 fF and
# 1.24 fF at worst in a tt AC run, plus 0.15 fF of wire
set_load 0.5 [get_ports {pie_w[*] pid_w[*]}]
set_load 1.4 [get_ports {pie_si pie_sq pid_si pid_sq}]

# demux bus, launched on ck2 fall and captured on ck2 rise. The demux is clocked ahead of
# this block's tree, so q counts from the port. Bus change about the nearest ck2 fall from
# bus_launch on the lane waveforms of the lane benches at commit 09c42cd, with junction areas:
# latest 11.74 ps (ss_hot), earliest -0.955 ps (ff_hot), rounded outward.
set_input_delay -clock ck2 -clock_fall -max 11.74 [get_ports {q[*]}]
set_input_delay -clock ck2 -clock_fall -min -0.96 [get_ports {q[*]}]

# word-clock ports count from the tree's mean arrival
source /opt/signoff/sdc.tcl
set word [at_mean_arrival wck]

# register port: the host launches addr, wdata and we 300 ps after wck rise and takes rdata
# 300 ps before the next rise; the read mux ends at the rdata register
set_input_delay {*}$word -max 300 [get_ports {addr[*] wdata[*] we}]
set_input_delay {*}$word -min 20 [get_ports {addr[*] wdata[*] we}]
set_output_delay {*}$word -max 300 [get_ports {rdata[*] locked cal_fail edge_code[*] data_code[*]}]
set_output_delay {*}$word -min 0 [get_ports {rdata[*] locked cal_fail edge_code[*] data_code[*]}]

# each code group must settle within half a word of the edge that launches it (signs on wck
# rise, weights on wck fall), so a sign is steady before its weights move and the weights
# before the next sign; this times the order that keeps quadrant changes glitch-free
set_output_delay {*}$word -max 500 [get_ports {pie_si pie_sq pid_si pid_sq}]
set_output_delay {*}$word -min 0 [get_ports {pie_si pie_sq pid_si pid_sq}]
set_output_delay {*}$word -clock_fall -max 500 [get_ports {pie_w[*] pid_w[*]}]
set_output_delay {*}$word -clock_fall -min 0 [get_ports {pie_w[*] pid_w[*]}]

# the pair registers change only on the ck2 rise where wck falls, never on the rise that
# coincides with a wck rise, so their hold checks into rising wck registers start half a word
# later, from the rise that really launches them. The word reset is now a wck register and
# needs no exception.
set_multicycle_path -hold 1 -start \
    -from [get_cells {deser.early_word* deser.late_word*}] \
    -rise_to [get_clocks wck]

# the word reset's clear (a ck2 copy of rstb) is released two ck2 rises before wck first rises,
# so the removal check against a wck edge at that ck2 rise describes an edge that does not exist;
# its recovery check stays
set_false_path -hold -to [get_pins {deser.word_rst_n*/RESETN}]

# the interpolator decoders are cleared by the same copy of rstb, for the same reason
set_false_path -hold -to [get_pins {edge_decode.*/RESETN edge_decode.*/SETN data_decode.*/RESETN data_decode.*/SETN}]

# rstb is asynchronous (ready in the deserialiser synchronises its release), so it keeps a
# bound of one ck2 period to every clear pin instead of a hold check
set_max_delay -ignore_clock_latency 500 -from [get_ports rstb]
set_false_path -hold -from [get_ports rstb]
