agarin_div transient: clock-to-output delay and phase order after reset
* run in a folder that holds header.spice (corner) and the netlists
* agarin_div.spice and agarin_demux.spice written by scripts/netlist.py

.include header.spice
.include agarin_div.spice
.include agarin_demux.spice

* supplies
vsup vdd 0 {vdd}
vdiv vdd_div 0 {vdd}
vdmx vdd_dmx 0 {vdd}

* 8 GHz differential clock through two CMOS inverters a side and 0.15 fF of route,
* sized for 15 to 20 ps edges (10 to 90%) at tt
vckd ckd_src 0 pulse(0 {vdd} 0 10p 10p 52.5p 125p)
vckdb ckdb_src 0 pulse({vdd} 0 0 10p 10p 52.5p 125p)
Ncp1p ckp_n ckd_src vdd vdd pmos_rvt nfin=1 l=20n adej=6.75e-16 asej=6.75e-16 pdej=5.4e-08 psej=5.4e-08
Ncp1n ckp_n ckd_src 0 0 nmos_rvt nfin=1 l=20n adej=6.75e-16 asej=6.75e-16 pdej=5.4e-08 psej=5.4e-08
Ncp2p ckp ckp_n vdd vdd pmos_lvt nfin=2 l=20n adej=1.35e-15 asej=1.35e-15 pdej=1.08e-07 psej=1.08e-07
Ncp2n ckp ckp_n 0 0 nmos_rvt nfin=2 l=20n adej=1.35e-15 asej=1.35e-15 pdej=1.08e-07 psej=1.08e-07
Ncn1p ckn_n ckdb_src vdd vdd pmos_rvt nfin=1 l=20n adej=6.75e-16 asej=6.75e-16 pdej=5.4e-08 psej=5.4e-08
Ncn1n ckn_n ckdb_src 0 0 nmos_rvt nfin=1 l=20n adej=6.75e-16 asej=6.75e-16 pdej=5.4e-08 psej=5.4e-08
Ncn2p ckn ckn_n vdd vdd pmos_lvt nfin=2 l=20n adej=1.35e-15 asej=1.35e-15 pdej=1.08e-07 psej=1.08e-07
Ncn2n ckn ckn_n 0 0 nmos_rvt nfin=2 l=20n adej=1.35e-15 asej=1.35e-15 pdej=1.08e-07 psej=1.08e-07
cwp ckp 0 0.15f
cwn ckn 0 0.15f

* reset from a static level through a resistor, released at 1 ns
vrst rst_src 0 pwl(0 0 1n 0 1.05n {vdd})
rrst rst_src rstb 2k

xdiv ckp ckn ck4i ck4ib ck4q ck4qb ck2 ck2b rstb vdd_div 0 agarin_div

* four demuxes as in the lane, data held low
Ndp dlow vdd vdd vdd pmos_lvt nfin=2 l=20n adej=1.35e-15 asej=1.35e-15 pdej=1.08e-07 psej=1.08e-07
Ndn dlow vdd 0 0 nmos_lvt nfin=2 l=20n adej=1.35e-15 asej=1.35e-15 pdej=1.08e-07 psej=1.08e-07
xd0 dlow ck4qb ck4q ck2 ck2b d0q3 d0q2 d0q1 d0q0 vdd_dmx 0 agarin_demux
xe90 dlow ck4i ck4ib ck2 ck2b e90q3 e90q2 e90q1 e90q0 vdd_dmx 0 agarin_demux
xd180 dlow ck4i ck4ib ck2 ck2b d180q3 d180q2 d180q1 d180q0 vdd_dmx 0 agarin_demux
xe270 dlow ck4qb ck4q ck2 ck2b e270q3 e270q2 e270q1 e270q0 vdd_dmx 0 agarin_demux

* logic loads: one 2+2 fin flop input on each q, one clock buffer on ck2
.subckt qload a vdd vss
Np y a vdd vdd pmos_rvt nfin=2 l=20n adej=1.35e-15 asej=1.35e-15 pdej=1.08e-07 psej=1.08e-07
Nn y a vss vss nmos_rvt nfin=2 l=20n adej=1.35e-15 asej=1.35e-15 pdej=1.08e-07 psej=1.08e-07
.ends
xl0 d0q0 vdd 0 qload
xl1 d0q1 vdd 0 qload
xl2 d0q2 vdd 0 qload
xl3 d0q3 vdd 0 qload
xl4 e90q0 vdd 0 qload
xl5 e90q1 vdd 0 qload
xl6 e90q2 vdd 0 qload
xl7 e90q3 vdd 0 qload
xl8 d180q0 vdd 0 qload
xl9 d180q1 vdd 0 qload
xl10 d180q2 vdd 0 qload
xl11 d180q3 vdd 0 qload
xl12 e270q0 vdd 0 qload
xl13 e270q1 vdd 0 qload
xl14 e270q2 vdd 0 qload
xl15 e270q3 vdd 0 qload
xlck ck2 vdd 0 qload

* the TSPC dynamic nodes have no DC path, so the operating point is skipped and
* reset is held for the first nanosecond instead
.tran 1p 5n uic

.control
run
let tlast = time[length(time) - 1]
if tlast < 4.99e-9
  echo "error: transient stopped at $&tlast"
  quit 1
end

meas tran vsupply find v(vdd) at=2n
let half = vsupply / 2

* a failed meas keeps the old value, so every time starts out impossible
foreach name t_i1 t_q1 t_c2f1 t_i t_ib t_q t_qb t_2r t_2br t_if c_i c_ib c_if c_q c_qb c_2r k_2r c_2br k_2br
  let $name = -1
end

* levels held in reset
meas tran r_ck4i find v(ck4i) at=0.9n
meas tran r_ck4q find v(ck4q) at=0.9n
meas tran r_ck2 find v(ck2) at=0.9n
meas tran r_ck2b find v(ck2b) at=0.9n

* clock edge rates at the divider input, 10 to 90 percent
let v10 = vsupply * 0.1
let v90 = vsupply * 0.9
meas tran ckp_rise trig v(ckp) val=$&v10 rise=1 td=3n targ v(ckp) val=$&v90 rise=1 td=3n
meas tran ckp_fall trig v(ckp) val=$&v90 fall=1 td=3n targ v(ckp) val=$&v10 fall=1 td=3n
meas tran ck4i_rise trig v(ck4i) val=$&v10 rise=1 td=3n targ v(ck4i) val=$&v90 rise=1 td=3n
meas tran ck2b_rise trig v(ck2b) val=$&v10 rise=1 td=3n targ v(ck2b) val=$&v90 rise=1 td=3n

* first edges after reset release
meas tran t_i1 when v(ck4i)=$&half rise=1 td=1n
meas tran t_q1 when v(ck4q)=$&half rise=1 td=1n
meas tran t_c2f1 when v(ck2)=$&half fall=1 td=1n
let first_gap_q = t_q1 - t_i1
let first_gap_2 = t_c2f1 - t_q1

* settled rising edges: a ck4i rise, then the next rise of every other output
meas tran t_i when v(ck4i)=$&half rise=1 td=3n
meas tran t_ib when v(ck4ib)=$&half rise=1 td=$&t_i
meas tran t_q when v(ck4q)=$&half rise=1 td=$&t_i
meas tran t_qb when v(ck4qb)=$&half rise=1 td=$&t_i
meas tran t_2r when v(ck2)=$&half rise=1 td=$&t_i
meas tran t_2br when v(ck2b)=$&half rise=1 td=$&t_i
meas tran t_if when v(ck4i)=$&half fall=1 td=$&t_i

* the ckd edge that launched each one: ckd rise for the i phases, ckd fall for the rest
let w = t_i - 124p
meas tran c_i when v(ckp)=$&half rise=1 td=$&w
let w = t_ib - 124p
meas tran c_ib when v(ckp)=$&half rise=1 td=$&w
let w = t_if - 124p
meas tran c_if when v(ckp)=$&half rise=1 td=$&w
let w = t_q - 124p
meas tran c_q when v(ckp)=$&half fall=1 td=$&w
let w = t_qb - 124p
meas tran c_qb when v(ckp)=$&half fall=1 td=$&w
let w = t_2r - 124p
meas tran c_2r when v(ckp)=$&half fall=1 td=$&w
meas tran k_2r when v(ck4q)=$&half rise=1 td=$&w
let w = t_2br - 124p
meas tran c_2br when v(ckp)=$&half fall=1 td=$&w
meas tran k_2br when v(ck4q)=$&half rise=1 td=$&w
let td_ck4i = t_i - c_i
let td_ck4ib = t_ib - c_ib
let td_ck4q = t_q - c_q
let td_ck4qb = t_qb - c_qb
let td_ck2 = t_2r - c_2r
let td_ck2b = t_2br - c_2br
let td_ck2_from_ck4q = t_2r - k_2r
let td_ck2b_from_ck4q = t_2br - k_2br
let td_ck4i_fall = t_if - c_if
let phase_q = t_q - t_i
let phase_ib = t_ib - t_i
let phase_qb = t_qb - t_i

* power over four 2 GHz periods
meas tran i_div avg i(vdiv) from=3n to=5n
meas tran i_dmx avg i(vdmx) from=3n to=5n
let p_div_mw = -i_div * vsupply * 1e3
let p_dmx_mw = -i_dmx * vsupply * 1e3

* order after reset: ck4q rises half a ckd period after ck4i, ck2 falls on that first ck4q rise,
* then the settled phases are 0, 62.5, 125 and 187.5 ps for ck4i, ck4q, ck4ib, ck4qb
let ok = 1
if (r_ck4i > half) | (r_ck4q > half) | (r_ck2 < half) | (r_ck2b > half)
  let ok = 0
end
if abs(first_gap_q - 62.5p) > 20p
  let ok = 0
end
if (first_gap_2 < 0) | (first_gap_2 > 62.5p)
  let ok = 0
end
if (abs(phase_q - 62.5p) > 10p) | (abs(phase_ib - 125p) > 5p) | (abs(phase_qb - 187.5p) > 10p)
  let ok = 0
end
if (td_ck4i > 60p) | (td_ck4q > 60p) | (td_ck4i < 0) | (td_ck4q < 0) | (td_ck2 < 0) | (td_ck2b < 0)
  let ok = 0
end
if abs(t_2br - t_2r) < 200p
  let ok = 0
end

print ckp_rise ckp_fall ck4i_rise ck2b_rise
print td_ck4i td_ck4ib td_ck4q td_ck4qb td_ck2 td_ck2b td_ck2_from_ck4q td_ck2b_from_ck4q td_ck4i_fall
print phase_q phase_ib phase_qb first_gap_q first_gap_2
print p_div_mw p_dmx_mw
echo "order_ok = $&ok"
.endc
.end
