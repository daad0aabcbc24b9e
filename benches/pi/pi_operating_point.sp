agarin_pi supply split, CML swing and tail headroom at codes 0 and 8, behind agarin_ckbuf
* run in a folder holding the corner header as corner.spice, the netlists agarin_pi.spice, agarin_ckbuf.spice
* and agarin_bias.spice, and the bench clocks as clocks.spice (python3 -m agarin.clocks 1.5e-9 > clocks.spice)
.include corner.spice
.include agarin_pi.spice
.include agarin_ckbuf.spice
.include agarin_bias.spice
.include clocks.spice

* supplies, one a cell, and bias
Vdd0 vdd0 0 {vdd}
Vdd8 vdd8 0 {vdd}
Vddbuffer vddbuffer 0 {vdd}
Vddbias vddbias 0 {vdd}
Vddload vddload 0 {vdd}
Xbias ibias_ctle ibias0 ibias8 ibias_buffer vddbias 0 agarin_bias
Nctle ibias_ctle ibias_ctle 0 0 nmos_lvt nfin=400 l=20n adej=1.836e-13 asej=1.8489e-13 pdej=1.08e-05 psej=1.0961e-05

* both interpolators hang on the buffer, as in the lane
Xbuffer ckip ckin ckqp ckqn bufip bufin bufqp bufqn ibias_buffer vddbuffer 0 agarin_ckbuf

* static code levels through the bench resistors
Vone one_source 0 {vdd}
Rone one_source one 1k
Rzero zero 0 1k

* code 0: every unit on I; code 8: w[7:0] on I, w[15:8] on Q, both signs true
X0 bufip bufin bufqp bufqn one one one one one one one one one one one one one one one one
+ one one ibias0 ckp0 ckn0 vdd0 0 agarin_pi
X8 bufip bufin bufqp bufqn zero zero zero zero zero zero zero zero one one one one one one one one
+ one one ibias8 ckp8 ckn8 vdd8 0 agarin_pi

* data clock loads: slicer clk as an inverter of 24 + 16 fins, divider input 4 + 4
.subckt slicer_clock a vdd
Nn y a 0 0 nmos_lvt nfin=24 l=20n adej=1.1016e-14 asej=1.2312e-14 pdej=6.48e-07 psej=8.1e-07
Np y a vdd vdd pmos_lvt nfin=16 l=20n adej=7.344e-15 asej=8.496e-15 pdej=4.32e-07 psej=5.76e-07
.ends
.subckt divider_clock a vdd
Nn y a 0 0 nmos_lvt nfin=4 l=20n adej=1.836e-15 asej=2.7e-15 pdej=1.08e-07 psej=2.16e-07
Np y a vdd vdd pmos_lvt nfin=4 l=20n adej=1.836e-15 asej=2.7e-15 pdej=1.08e-07 psej=2.16e-07
.ends
Xs0p ckp0 vddload slicer_clock
Xs0n ckn0 vddload slicer_clock
Xd0p ckp0 vddload divider_clock
Xd0n ckn0 vddload divider_clock
Xs8p ckp8 vddload slicer_clock
Xs8n ckn8 vddload slicer_clock
Xd8p ckp8 vddload divider_clock
Xd8n ckn8 vddload divider_clock

.tran 1p 1.5n 0 1p
.option method=gear

.control
save all @r.x0.rlp[i] @r.x0.rln[i] @r.x8.rlp[i] @r.x8.rln[i] @n.x0.nbias[vdssat] @n.x8.nbias[vdssat]
+ @n.xbuffer.nti[vdssat] @n.xbuffer.ntq[vdssat]
run
let core0 = @r.x0.rlp[i] + @r.x0.rln[i]
let core8 = @r.x8.rlp[i] + @r.x8.rln[i]
let supply0 = -i(vdd0)
let supply8 = -i(vdd8)
let supply_buffer = -i(vddbuffer)
let vdsat0 = @n.x0.nbias[vdssat]
let vdsat8 = @n.x8.nbias[vdssat]
let buffer_vdsat = max(@n.xbuffer.nti[vdssat], @n.xbuffer.ntq[vdssat])
let buffer_tail = min(v(xbuffer.ti), v(xbuffer.tq))

* last four cycles, after eight to settle
meas tran supply0_avg avg supply0 from=1000p to=1500p
meas tran core0_avg avg core0 from=1000p to=1500p
meas tran supply8_avg avg supply8 from=1000p to=1500p
meas tran core8_avg avg core8 from=1000p to=1500p
meas tran buffer_avg avg supply_buffer from=1000p to=1500p
meas tran outp0_max max v(x0.outp) from=1000p to=1500p
meas tran outp0_min min v(x0.outp) from=1000p to=1500p
meas tran outp8_max max v(x8.outp) from=1000p to=1500p
meas tran outp8_min min v(x8.outp) from=1000p to=1500p
meas tran bufip_max max v(bufip) from=1000p to=1500p
meas tran bufip_min min v(bufip) from=1000p to=1500p
meas tran tail0_min min v(x0.ti) from=1000p to=1500p
meas tran tail8_min min v(x8.tq) from=1000p to=1500p
meas tran vdsat0_max max vdsat0 from=1000p to=1500p
meas tran vdsat8_max max vdsat8 from=1000p to=1500p
meas tran buffer_tail_min min buffer_tail from=1000p to=1500p
meas tran buffer_vdsat_max max buffer_vdsat from=1000p to=1500p
meas tran ckp0_rise when v(ckp0)=0.5*v(vdd0) rise=9
meas tran ckn0_rise when v(ckn0)=0.5*v(vdd0) rise=9
meas tran ckp8_rise when v(ckp8)=0.5*v(vdd8) rise=9
let bufip_10 = bufip_min + 0.1*(bufip_max - bufip_min)
let bufip_90 = bufip_min + 0.9*(bufip_max - bufip_min)
* the low level carries a bump from the other phase, so the 10 % search starts just before the edge
let bufip_50 = 0.5*(bufip_min + bufip_max)
meas tran bufip_middle when v(bufip)=bufip_50 td=1000p rise=1
let bufip_search = bufip_middle - 25e-12
meas tran bufip_rise_start when v(bufip)=bufip_10 td=$&bufip_search rise=1
meas tran bufip_rise_end when v(bufip)=bufip_90 td=$&bufip_rise_start rise=1
meas tran ckip_max max v(ckip) from=1000p to=1500p
meas tran ckip_min min v(ckip) from=1000p to=1500p
let ckip_10 = ckip_min + 0.1*(ckip_max - ckip_min)
let ckip_90 = ckip_min + 0.9*(ckip_max - ckip_min)
* the low level carries a bump from the other phase, so the 10 % search starts just before the edge
let ckip_50 = 0.5*(ckip_min + ckip_max)
meas tran ckip_middle when v(ckip)=ckip_50 td=1000p rise=1
let ckip_search = ckip_middle - 25e-12
meas tran ckip_rise_start when v(ckip)=ckip_10 td=$&ckip_search rise=1
meas tran ckip_rise_end when v(ckip)=ckip_90 td=$&ckip_rise_start rise=1

let supply_code0_ua = 1e6 * supply0_avg
let core_code0_ua = 1e6 * core0_avg
let buffer_code0_ua = 1e6 * (supply0_avg - core0_avg)
let buffer_code8_ua = 1e6 * (supply8_avg - core8_avg)
let ckbuf_supply_ua = 1e6 * buffer_avg
let swing_code0_mv = 1e3 * (outp0_max - outp0_min)
let swing_code8_mv = 1e3 * (outp8_max - outp8_min)
let headroom_code0_mv = 1e3 * (tail0_min - vdsat0_max)
let headroom_code8_mv = 1e3 * (tail8_min - vdsat8_max)
let ckbuf_high_mv = 1e3 * bufip_max
let ckbuf_swing_mv = 1e3 * (bufip_max - bufip_min)
let ckbuf_headroom_mv = 1e3 * (buffer_tail_min - buffer_vdsat_max)
let ckbuf_rise_ps = 1e12 * (bufip_rise_end - bufip_rise_start)
let clock_rise_ps = 1e12 * (ckip_rise_end - ckip_rise_start)
let ckn_after_ckp_ps = 1e12 * (ckn0_rise - ckp0_rise)
let code8_after_code0_ps = 1e12 * (ckp8_rise - ckp0_rise)
print supply_code0_ua core_code0_ua buffer_code0_ua buffer_code8_ua ckbuf_supply_ua
print swing_code0_mv swing_code8_mv headroom_code0_mv headroom_code8_mv ckn_after_ckp_ps code8_after_code0_ps
print ckbuf_high_mv ckbuf_swing_mv ckbuf_headroom_mv ckbuf_rise_ps clock_rise_ps
echo agarin pi operating point complete
.endc
.end
