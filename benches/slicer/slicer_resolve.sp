agarin_slicer resolve time for a 20 mV input at the ctle output common mode

.param level=0.02

Vdd vdd 0 {vdd}

* ctle at its operating point, which gives the common mode for the slicer input
xterm padp padn vcm vdd 0 agarin_term
xbias ibias_ctle ibias_pid ibias_pie ibias_ckb vdd 0 agarin_bias
xctle padp padn outp outn ibias_ctle vdd 0 agarin_ctle
npid ibias_pid ibias_pid 0 0 nmos_lvt nfin=32 l=20n adej=1.5316e-14 asej=1.5316e-14 pdej=9.4255e-07 psej=9.4255e-07
npie ibias_pie ibias_pie 0 0 nmos_lvt nfin=32 l=20n adej=1.5316e-14 asej=1.5316e-14 pdej=9.4255e-07 psej=9.4255e-07
nckb ibias_ckb ibias_ckb 0 0 nmos_lvt nfin=32 l=20n adej=1.5316e-14 asej=1.5316e-14 pdej=9.4255e-07 psej=9.4255e-07

* slicer input through the ctle's differential output resistance (390 ohm loads with 1 kohm across).
* vcm is set to the ctle output common mode before the transient. The polarity flips about 5 ps
* after each ckd fall, so d0 sees +, -, +, - on its rising edges.
Vcm cm 0 0.45
Vp sp cm PULSE({-level/2} {level/2} 188.5p 1p 1p 124p 250p)
Vn sn cm PULSE({level/2} {-level/2} 188.5p 1p 1p 124p 250p)
Rp sp inp {220*rscale}
Rn sn inn {220*rscale}

* 8 GHz data clock: sharp sources, 20 ps rc edges, then the two last stages of the interpolator output
Vclock clock 0 PULSE(0 {vdd} 100p 1p 1p 61.5p 125p)
Vclockb clockb 0 PULSE({vdd} 0 100p 1p 1p 61.5p 125p)
Rck clock ckrc 1k
Cck ckrc 0 9f
Rckb clockb ckrcb 1k
Cckb ckrcb 0 9f
Nckap ckmid ckrc vdd vdd pmos_lvt nfin=9 l=20n adej=4.779e-15 asej=4.779e-15 pdej=3.24e-07 psej=3.24e-07
Nckan ckmid ckrc 0 0 nmos_lvt nfin=6 l=20n adej=2.754e-15 asej=4.05e-15 pdej=1.62e-07 psej=3.24e-07
Nckbp ckd ckmid vdd vdd pmos_lvt nfin=18 l=20n adej=8.262e-15 asej=9.558e-15 pdej=4.86e-07 psej=6.48e-07
Nckbn ckd ckmid 0 0 nmos_lvt nfin=12 l=20n adej=5.508e-15 asej=6.804e-15 pdej=3.24e-07 psej=4.86e-07
Nckcp ckmidb ckrcb vdd vdd pmos_lvt nfin=9 l=20n adej=4.779e-15 asej=4.779e-15 pdej=3.24e-07 psej=3.24e-07
Nckcn ckmidb ckrcb 0 0 nmos_lvt nfin=6 l=20n adej=2.754e-15 asej=4.05e-15 pdej=1.62e-07 psej=3.24e-07
Nckdp ckdb ckmidb vdd vdd pmos_lvt nfin=18 l=20n adej=8.262e-15 asej=9.558e-15 pdej=4.86e-07 psej=6.48e-07
Nckdn ckdb ckmidb 0 0 nmos_lvt nfin=12 l=20n adej=5.508e-15 asej=6.804e-15 pdej=3.24e-07 psej=4.86e-07
Cwa ckrc 0 {0.15f*cscale}
Cwb ckrcb 0 {0.15f*cscale}
Cwc ckmid 0 {0.15f*cscale}
Cwd ckmidb 0 {0.15f*cscale}
Cwe ckd 0 {0.15f*cscale}
Cwf ckdb 0 {0.15f*cscale}
Cwg cm 0 {0.15f*cscale}
Cwh inp 0 {0.15f*cscale}
Cwi inn 0 {0.15f*cscale}

* d0 under test and d180 beside it on the same inputs, the divider on ckd and ckdb and
* each slicer's own demux, connected as in the lane
xd0 inp inn ckd d0 d0b vdd 0 agarin_slicer
xd180 inp inn ckdb d180 d180b vdd 0 agarin_slicer
xdiv ckd ckdb ck4i ck4ib ck4q ck4qb ck2 ck2b vdd vdd 0 agarin_div
xdmd0 d0 ck4qb ck4q ck2 ck2b qd0_3 qd0_2 qd0_1 qd0_0 vdd 0 agarin_demux
xdmd180 d180 ck4i ck4ib ck2 ck2b qd180_3 qd180_2 qd180_1 qd180_0 vdd 0 agarin_demux

* start: the TSPC storage nodes and slicer SR latch outputs at their state at t = 0 (ckd low, ckdb high,
* divider running) by .ic, the other flop nodes by .nodeset. Written by python -m agarin.reset_state on the
* three netlists with these five instances, --level vdd=1 --level ckd=0 --level ckdb=1 --clock ckd:ckdb;
* a test compares them with the generator's lines.
.ic v(d0)=0 v(d0b)={vdd} v(d180)=0 v(d180b)={vdd} v(xdiv.f2_a)={vdd} v(xdiv.f2_y)=0
+ v(xdiv.f2b_x)=0 v(xdiv.f2b_y)={vdd} v(xdiv.fi_qn)=0 v(xdiv.fib_c)=0 v(xdiv.fib_qn)={vdd} v(xdiv.fq_a)=0
+ v(xdiv.fq_y)={vdd} v(xdiv.fqb_x)={vdd} v(xdmd0.fa_qn)={vdd} v(xdmd0.fb2_qn)={vdd} v(xdmd0.fb_x)={vdd} v(xdmd0.ff2_x)={vdd}
+ v(xdmd0.ff3_x)={vdd} v(xdmd0.fo0_x)={vdd} v(xdmd0.fo1_x)={vdd} v(xdmd0.fr0_qn)={vdd} v(xdmd0.fr1_qn)={vdd} v(xdmd180.fa_x)={vdd}
+ v(xdmd180.fb2_x)={vdd} v(xdmd180.fb_qn)={vdd} v(xdmd180.ff2_x)={vdd} v(xdmd180.ff3_x)={vdd} v(xdmd180.fo0_x)={vdd} v(xdmd180.fo1_x)={vdd}
+ v(xdmd180.fr0_qn)={vdd} v(xdmd180.fr1_qn)={vdd}
.nodeset v(xdiv.f2_c)=0 v(xdiv.f2_e)={vdd} v(xdiv.f2_qn)={vdd} v(xdiv.f2_x)=0 v(xdiv.f2b_a)={vdd} v(xdiv.f2b_c)=0
+ v(xdiv.f2b_e)=0 v(xdiv.f2b_qn)=0 v(xdiv.fi_a)={vdd} v(xdiv.fi_b)=0 v(xdiv.fi_c)={vdd} v(xdiv.fi_e)=0
+ v(xdiv.fi_x)={vdd} v(xdiv.fi_y)={vdd} v(xdiv.fib_a)=0 v(xdiv.fib_e)=0 v(xdiv.fib_x)=0 v(xdiv.fib_y)={vdd}
+ v(xdiv.fq_c)=0 v(xdiv.fq_e)=0 v(xdiv.fq_qn)=0 v(xdiv.fq_x)=0 v(xdiv.fqb_a)={vdd} v(xdiv.fqb_c)=0
+ v(xdiv.fqb_e)={vdd} v(xdiv.fqb_qn)={vdd} v(xdiv.fqb_y)=0 v(xdmd0.fa_a)={vdd} v(xdmd0.fa_c)={vdd} v(xdmd0.fa_e)=0
+ v(xdmd0.fa_x)={vdd} v(xdmd0.fa_y)={vdd} v(xdmd0.fb2_a)={vdd} v(xdmd0.fb2_c)={vdd} v(xdmd0.fb2_e)=0 v(xdmd0.fb2_x)={vdd}
+ v(xdmd0.fb2_y)={vdd} v(xdmd0.fb_a)={vdd} v(xdmd0.fb_c)=0 v(xdmd0.fb_e)={vdd} v(xdmd0.fb_qn)={vdd} v(xdmd0.fb_y)=0
+ v(xdmd0.ff2_a)={vdd} v(xdmd0.ff2_c)=0 v(xdmd0.ff2_e)={vdd} v(xdmd0.ff2_qn)={vdd} v(xdmd0.ff2_y)=0 v(xdmd0.ff3_a)={vdd}
+ v(xdmd0.ff3_c)=0 v(xdmd0.ff3_e)={vdd} v(xdmd0.ff3_qn)={vdd} v(xdmd0.ff3_y)=0 v(xdmd0.fo0_a)={vdd} v(xdmd0.fo0_c)=0
+ v(xdmd0.fo0_e)={vdd} v(xdmd0.fo0_qn)={vdd} v(xdmd0.fo0_y)=0 v(xdmd0.fo1_a)={vdd} v(xdmd0.fo1_c)=0 v(xdmd0.fo1_e)={vdd}
+ v(xdmd0.fo1_qn)={vdd} v(xdmd0.fo1_y)=0 v(xdmd0.fr0_a)={vdd} v(xdmd0.fr0_c)={vdd} v(xdmd0.fr0_e)=0 v(xdmd0.fr0_x)={vdd}
+ v(xdmd0.fr0_y)={vdd} v(xdmd0.fr1_a)={vdd} v(xdmd0.fr1_c)={vdd} v(xdmd0.fr1_e)=0 v(xdmd0.fr1_x)={vdd} v(xdmd0.fr1_y)={vdd}
+ v(xdmd180.fa_a)={vdd} v(xdmd180.fa_c)=0 v(xdmd180.fa_e)={vdd} v(xdmd180.fa_qn)={vdd} v(xdmd180.fa_y)=0 v(xdmd180.fb2_a)={vdd}
+ v(xdmd180.fb2_c)=0 v(xdmd180.fb2_e)={vdd} v(xdmd180.fb2_qn)={vdd} v(xdmd180.fb2_y)=0 v(xdmd180.fb_a)={vdd} v(xdmd180.fb_c)={vdd}
+ v(xdmd180.fb_e)=0 v(xdmd180.fb_x)={vdd} v(xdmd180.fb_y)={vdd} v(xdmd180.ff2_a)={vdd} v(xdmd180.ff2_c)=0 v(xdmd180.ff2_e)={vdd}
+ v(xdmd180.ff2_qn)={vdd} v(xdmd180.ff2_y)=0 v(xdmd180.ff3_a)={vdd} v(xdmd180.ff3_c)=0 v(xdmd180.ff3_e)={vdd} v(xdmd180.ff3_qn)={vdd}
+ v(xdmd180.ff3_y)=0 v(xdmd180.fo0_a)={vdd} v(xdmd180.fo0_c)=0 v(xdmd180.fo0_e)={vdd} v(xdmd180.fo0_qn)={vdd} v(xdmd180.fo0_y)=0
+ v(xdmd180.fo1_a)={vdd} v(xdmd180.fo1_c)=0 v(xdmd180.fo1_e)={vdd} v(xdmd180.fo1_qn)={vdd} v(xdmd180.fo1_y)=0 v(xdmd180.fr0_a)={vdd}
+ v(xdmd180.fr0_c)={vdd} v(xdmd180.fr0_e)=0 v(xdmd180.fr0_x)={vdd} v(xdmd180.fr0_y)={vdd} v(xdmd180.fr1_a)={vdd} v(xdmd180.fr1_c)={vdd}
+ v(xdmd180.fr1_e)=0 v(xdmd180.fr1_x)={vdd} v(xdmd180.fr1_y)={vdd}

.option method=gear

* .ic holds only at a transient's operating point, so the common mode comes from a one-step transient
.control
tran 1p 1p
let cm_v = (v(outp)[0] + v(outn)[0])/2
alter vcm dc = cm_v
echo "ctle_out_cm_v = $&cm_v"

tran 1p 760p 0 1p
let half = v(vdd)[0]/2
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let end_ps = 1e12*time[length(time) - 1]

* d0 edges 4 (input +, q rises) and 5 (input -, q falls), after the divider and inputs settle
meas tran rise_s trig v(ckd) val=$&half rise=4 targ v(d0) val=$&half rise=1 td=480p
meas tran fall_s trig v(ckd) val=$&half rise=5 targ v(d0) val=$&half fall=1 td=600p
meas tran edge_s when v(ckd)=$&half rise=4
meas tran ck_rise_s trig v(ckd) val=$&low rise=4 targ v(ckd) val=$&high rise=4
meas tran ck_fall_s trig v(ckd) val=$&high fall=4 targ v(ckd) val=$&low fall=4
meas tran held_min min v(d0) from=560p to=610p
let input_cm = (v(inp) + v(inn))/2
meas tran input_cm_avg avg input_cm from=400p to=700p

let rise_ps = 1e12*rise_s
let fall_ps = 1e12*fall_s
let resolve = max(rise_ps, fall_ps)
let edge_ps = 1e12*edge_s
let ckd_rise_ps = 1e12*ck_rise_s
let ckd_fall_ps = 1e12*ck_fall_s
let held = held_min/v(vdd)[0]
if end_ps lt 759.9
  echo "the transient stopped at $&end_ps ps"
else
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "edge4_ps = $&edge_ps"
  echo "ckd_rise_ps = $&ckd_rise_ps"
  echo "ckd_fall_ps = $&ckd_fall_ps"
  echo "held_fraction = $&held"
  echo "input_cm_v = $&input_cm_avg"
  echo "resolve_ps = $&resolve"
end
echo agarin run complete
.endc
.end
