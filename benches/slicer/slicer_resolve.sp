agarin_slicer resolve time for a 20 mV input at the CTLE output common mode
* run in a folder that holds the corner header as corner.spice and the netlist as agarin_slicer.spice
.include corner.spice
.include agarin_slicer.spice

.param level=0.02
.param cm_low=0.47
.param cm_high=0.50
.param rsource=150

* supplies
Vdd vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}

* clock buffers, clk rises near 100 ps + k 125 ps
Vck ckin 0 PWL(0 {vdd} 92.5p {vdd} 107.5p 0 155p 0 170p {vdd} 217.5p {vdd}) r=92.5p
Nckpl clklow ckin vdd_bench vdd_bench pmos_lvt nfin=2 l=20n
Nckml clklow ckin 0 0 nmos_lvt nfin=2 l=20n
Nckph clkhigh ckin vdd_bench vdd_bench pmos_lvt nfin=2 l=20n
Nckmh clkhigh ckin 0 0 nmos_lvt nfin=2 l=20n

* input polarity per cycle (-, +, -, +, -), changed halfway through precharge
Vsign sign 0 PWL(0 -1 188.75p -1 198.75p 1 313.75p 1 323.75p -1 438.75p -1 448.75p 1 563.75p 1 573.75p -1)
Bplow splow 0 V={cm_low + level/2*v(sign)}
Bnlow snlow 0 V={cm_low - level/2*v(sign)}
Bphigh sphigh 0 V={cm_high + level/2*v(sign)}
Bnhigh snhigh 0 V={cm_high - level/2*v(sign)}
Rplow splow inplow {rsource*rscale}
Rnlow snlow innlow {rsource*rscale}
Rphigh sphigh inphigh {rsource*rscale}
Rnhigh snhigh innhigh {rsource*rscale}

* slicers
Xlow inplow innlow clklow qlow qblow vdd 0 agarin_slicer
Xhigh inphigh innhigh clkhigh qhigh qbhigh vdd 0 agarin_slicer

* demux flop inputs
.subckt flop_input a vdd
Nlp y a vdd vdd pmos_lvt nfin=2 l=20n
Nln y a 0 0 nmos_lvt nfin=2 l=20n
Cwire y 0 {0.15f*cscale}
.ends
Xl1 qlow vdd_bench flop_input
Xl2 qblow vdd_bench flop_input
Xl3 qhigh vdd_bench flop_input
Xl4 qbhigh vdd_bench flop_input

.option method=gear
.tran 0.2p 600p

* clock 50 % to q 50 %, q rises on the second edge and falls on the third
.meas tran rise_low trig v(clklow) val='vdd/2' rise=2 targ v(qlow) val='vdd/2' rise=1 td=220p
.meas tran fall_low trig v(clklow) val='vdd/2' rise=3 targ v(qlow) val='vdd/2' fall=1 td=345p
.meas tran rise_high trig v(clkhigh) val='vdd/2' rise=2 targ v(qhigh) val='vdd/2' rise=1 td=220p
.meas tran fall_high trig v(clkhigh) val='vdd/2' rise=3 targ v(qhigh) val='vdd/2' fall=1 td=345p
.meas tran resolve_ps param='1e12*max(max(rise_low, fall_low), max(rise_high, fall_high))'

* q must hold through the precharge that follows each decision
.meas tran held_high min v(qlow) from=290p to=345p
.meas tran held_low max v(qlow) from=415p to=470p
.meas tran hold_fraction param='min(held_high, vdd - held_low)/vdd'

.meas tran clk_rise_ps trig v(clklow) val='0.1*vdd' rise=2 targ v(clklow) val='0.9*vdd' rise=2
.meas tran clk_fall_ps trig v(clklow) val='0.9*vdd' fall=2 targ v(clklow) val='0.1*vdd' fall=2
.meas tran supply avg i(vdd) from=225p to=475p
.meas tran slicer_ua param='-0.5e6*supply'

.end
