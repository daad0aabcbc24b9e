agarin_demux first-rank flop: setup and hold by bisection
* run in a folder that holds header.spice (corner) and agarin_demux.spice
*
* The flop is fa of the demux (d sampled on ck4 rise, output a1). A pass is
* the right value at a1 100 ps after the edge with clock-to-q within 10% of
* its value for data that settled 60 ps early. Setup is the smallest time
* from d to ck4 that passes, hold the smallest time from ck4 to d that passes.

.include header.spice
.include agarin_demux.spice

.param tx=-60p pol=1 hold=0

vsup vdd 0 {vdd}

* 4 GHz clock with the edge rate of a divider output; in the lane each phase drives one demux
vck ck_src 0 pulse(0 {vdd} 100p 10p 10p 115p 250p)
vckb ckb_src 0 pulse({vdd} 0 100p 10p 10p 115p 250p)
Nc1p ck_n ck_src vdd vdd pmos_lvt nfin=2 l=20n adej=1.35e-15 asej=1.35e-15 pdej=1.08e-07 psej=1.08e-07
Nc1n ck_n ck_src 0 0 nmos_lvt nfin=2 l=20n adej=1.35e-15 asej=1.35e-15 pdej=1.08e-07 psej=1.08e-07
Nc2p ck4 ck_n vdd vdd pmos_lvt nfin=10 l=20n adej=4.59e-15 asej=5.67e-15 pdej=2.7e-07 psej=4.05e-07
Nc2n ck4 ck_n 0 0 nmos_lvt nfin=10 l=20n adej=4.59e-15 asej=5.67e-15 pdej=2.7e-07 psej=4.05e-07
Nb1p ckb_n ckb_src vdd vdd pmos_lvt nfin=2 l=20n adej=1.35e-15 asej=1.35e-15 pdej=1.08e-07 psej=1.08e-07
Nb1n ckb_n ckb_src 0 0 nmos_lvt nfin=2 l=20n adej=1.35e-15 asej=1.35e-15 pdej=1.08e-07 psej=1.08e-07
Nb2p ck4b ckb_n vdd vdd pmos_lvt nfin=10 l=20n adej=4.59e-15 asej=5.67e-15 pdej=2.7e-07 psej=4.05e-07
Nb2n ck4b ckb_n 0 0 nmos_lvt nfin=10 l=20n adej=4.59e-15 asej=5.67e-15 pdej=2.7e-07 psej=4.05e-07

* d settles at the old value (not pol) for the first two edges, then moves
* setup run: to pol at 600 ps + tx; hold run: to pol at 500 ps, back at 600 ps + tx
.param vnew={pol * vdd} vold={(1 - pol) * vdd}
.param t1={hold > 0.5 ? 500p : 600p + tx} t2={hold > 0.5 ? 600p + tx : 2n}
vd d_src 0 pwl(0 {vdd - vold} {t1} {vdd - vold} {t1 + 10p} {vdd - vnew} {t2} {vdd - vnew} {t2 + 10p} {vdd - vold})
Ndp d d_src vdd vdd pmos_lvt nfin=2 l=20n adej=1.35e-15 asej=1.35e-15 pdej=1.08e-07 psej=1.08e-07
Ndn d d_src 0 0 nmos_lvt nfin=2 l=20n adej=1.35e-15 asej=1.35e-15 pdej=1.08e-07 psej=1.08e-07

xd d ck4 ck4b 0 0 q3 q2 q1 q0 vdd 0 agarin_demux

.tran 1p 750p uic

.control
* control variables, not vectors, carry results across runs: every run opens a new plot
set case = 0
foreach kind 0 1
  foreach p 1 0
    alterparam pol = $p
    alterparam hold = $kind
    if $kind = 0
      alterparam tx = -60p
      set start = -60e-12
      set limit_bad = 20e-12
    else
      alterparam tx = 60p
      set start = 60e-12
      set limit_bad = -20e-12
    end
    set good = $start
    set bad = $limit_bad
    * reference clock-to-q with data 60 ps clear of the edge
    reset
    run
    meas tran vsupply find v(vdd) at=100p
    let half = vsupply / 2
    set half = "$&half"
    meas tran t_ck when v(ck4)=$half rise=1 td=550p
    if $p = 1
      meas tran t_q when v(xd.a1)=$half rise=1 td=550p
    else
      meas tran t_q when v(xd.a1)=$half fall=1 td=550p
    end
    let tcq = t_q - t_ck
    let limit = 1.1 * tcq
    set limit = "$&limit"
    set tcq_$case = "$&tcq"
    * bisection between a passing and a failing data time
    repeat 8
      let mid = ($good + $bad) / 2
      set mid = "$&mid"
      alterparam tx = $mid
      reset
      run
      meas tran t_ck when v(ck4)=$half rise=1 td=550p
      meas tran v_end find v(xd.a1) at=700p
      * a failed meas keeps its old value, so the edge must also land inside this clock period
      let t_q = 1
      if $p = 1
        meas tran t_q when v(xd.a1)=$half rise=1 td=550p
        let right = v_end gt $half
      else
        meas tran t_q when v(xd.a1)=$half fall=1 td=550p
        let right = v_end lt $half
      end
      let fast = ((t_q - t_ck) le $limit) & (t_q gt t_ck) & (t_q lt 700p)
      if right & fast
        set good = $mid
      else
        set bad = $mid
      end
    end
    * both ends must have been tried for real: a pass at the start, a fail near the edge
    let inside = (abs($good - $start) gt 1e-12) & (abs($good - $limit_bad) gt 1e-12)
    if inside = 0
      echo "error: bisection in case $case did not find a boundary"
    end
    * the last passing run, as measured data-to-clock time
    alterparam tx = $good
    reset
    run
    meas tran t_ck when v(ck4)=$half rise=1 td=550p
    if $kind = 0
      meas tran t_d when v(d)=$half cross=1 td=450p
      let r = t_ck - t_d
    else
      meas tran t_d when v(d)=$half cross=2 td=450p
      let r = t_d - t_ck
    end
    set result_$case = "$&r"
    let case = $case + 1
    set case = "$&case"
  end
end
* names give the direction of the d edge
echo "clock_to_q_rise = $tcq_0"
echo "clock_to_q_fall = $tcq_1"
echo "setup_d_rise = $result_0"
echo "setup_d_fall = $result_1"
echo "hold_d_fall = $result_2"
echo "hold_d_rise = $result_3"
let setup = ($result_0 gt $result_1) * $result_0 + ($result_0 le $result_1) * $result_1
let hold = ($result_2 gt $result_3) * $result_2 + ($result_2 le $result_3) * $result_3
print setup hold
.endc
.end
