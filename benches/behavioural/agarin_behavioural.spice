* Decks that include these views define vdd, rscale and cscale as parameters.
* XSPICE delays default to 1 ns, so every one is written out, and ngspice raises
* any digital delay below 1 ps to 1 ps. adc_bridge sees a threshold crossing at
* the first time point after it, so a deck that uses the slicer, divider or
* demux keeps its maximum time step at 1 ps or less.

* shared digital models
.model agarin_sense adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model agarin_drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=0 t_rise=10p t_fall=10p)

.subckt agarin_term padp padn vcm vdd vss
Rp padp vcm {50*rscale}
Rn padn vcm {50*rscale}

* vcm divider at 0.70 vdd
Rtop vdd vcm {3k*rscale}
Rbottom vcm vss {7k*rscale}
Cvcm vcm vss {2p*cscale}
.ends agarin_term

.subckt agarin_ctle inp inn outp outn ibias vdd vss
Rbias ibias vss 1k

* zero at 2.5 GHz, poles at 15 and 20 GHz, dc gain -3 dB
Ein lead vss inp inn {6*0.708}
Rseries lead zero 5k
Cseries lead zero {1/(2*3.14159265*2.5e9*5e3)}
Rshunt zero vss 1k
Ebuffer buffered vss zero vss 1
Rpole buffered linear 1k
Cpole linear vss {1/(2*3.14159265*20e9*1e3)}

* soft limit at 350 mV differential, common mode 0.48 V at 0.70 V supply
Bp outp 0 v=(v(vss)+0.48/0.70*v(vdd,vss))+0.175*tanh(v(linear,vss)/0.35)
Bn outn 0 v=(v(vss)+0.48/0.70*v(vdd,vss))-0.175*tanh(v(linear,vss)/0.35)
.ends agarin_ctle

.subckt agarin_bias ibias_ctle ibias_pid ibias_pie ibias_ckb vdd vss
Bctle vdd ibias_ctle i=v(vdd,vss)/(7k*rscale)
Bpid vdd ibias_pid i=v(vdd,vss)/(7k*rscale)
Bpie vdd ibias_pie i=v(vdd,vss)/(7k*rscale)
Bckb vdd ibias_ckb i=v(vdd,vss)/(7k*rscale)
.ends agarin_bias

.subckt agarin_slicer inp inn clk q qb vdd vss
Bclk clk_level 0 v=v(clk)-0.5*(v(vdd)+v(vss))
Bdata data_level 0 v=v(inp)-v(inn)
Asense [clk_level data_level] [clk_digital data_digital] agarin_sense

* 1 ps adc + 28 ps + 1 ps + half the 10 ps ramp gives 35 ps from clk to q
Aflop data_digital clk_digital NULL NULL state state_bar agarin_slicer_flop
.model agarin_slicer_flop d_dff(clk_delay=28p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p
+ data_load=0 clk_load=0 set_load=0 reset_load=0)
Adrive [state state_bar] [q_level qb_level] agarin_drive
Bq q 0 v=v(vss)+v(vdd,vss)*v(q_level)
Bqb qb 0 v=v(vss)+v(vdd,vss)*v(qb_level)
.ends agarin_slicer

.subckt agarin_pi ckip ckin ckqp ckqn w[15] w[14] w[13] w[12] w[11] w[10] w[9] w[8] w[7] w[6] w[5] w[4] w[3] w[2] w[1] w[0]
+ si sq ibias ckp ckn vdd vss
Rbias ibias vss 1k

* steering: w[k] high puts unit k on the I pair, a sign bit high keeps its pair true
Bweight i_weight 0 v=
+ (v(w[0])>0.5*(v(vdd)+v(vss)) ? 1 : 0) + (v(w[1])>0.5*(v(vdd)+v(vss)) ? 1 : 0)
+ + (v(w[2])>0.5*(v(vdd)+v(vss)) ? 1 : 0) + (v(w[3])>0.5*(v(vdd)+v(vss)) ? 1 : 0)
+ + (v(w[4])>0.5*(v(vdd)+v(vss)) ? 1 : 0) + (v(w[5])>0.5*(v(vdd)+v(vss)) ? 1 : 0)
+ + (v(w[6])>0.5*(v(vdd)+v(vss)) ? 1 : 0) + (v(w[7])>0.5*(v(vdd)+v(vss)) ? 1 : 0)
+ + (v(w[8])>0.5*(v(vdd)+v(vss)) ? 1 : 0) + (v(w[9])>0.5*(v(vdd)+v(vss)) ? 1 : 0)
+ + (v(w[10])>0.5*(v(vdd)+v(vss)) ? 1 : 0) + (v(w[11])>0.5*(v(vdd)+v(vss)) ? 1 : 0)
+ + (v(w[12])>0.5*(v(vdd)+v(vss)) ? 1 : 0) + (v(w[13])>0.5*(v(vdd)+v(vss)) ? 1 : 0)
+ + (v(w[14])>0.5*(v(vdd)+v(vss)) ? 1 : 0) + (v(w[15])>0.5*(v(vdd)+v(vss)) ? 1 : 0)
Bisign i_sign 0 v=(v(si)>0.5*(v(vdd)+v(vss)) ? 1 : -1)
Bqsign q_sign 0 v=(v(sq)>0.5*(v(vdd)+v(vss)) ? 1 : -1)
Bmix mix 0 v=v(i_sign)*v(i_weight)*v(ckip,ckin)+v(q_sign)*(16-v(i_weight))*v(ckqp,ckqn)

* a 20 ps pole at the summing node keeps the steps even, and a 5 ps pole after
* the limiter gives the output an edge that a 1 ps time step can resolve
Rsum mix summed 1k
Csum summed 0 20f
Bshape shaped 0 v=0.5*(1+tanh(v(summed)/0.02))
Redge shaped buffered 1k
Cedge buffered 0 5f
Bp ckp 0 v=v(vss)+v(vdd,vss)*v(buffered)
Bn ckn 0 v=v(vss)+v(vdd,vss)*(1-v(buffered))
.ends agarin_pi

.subckt agarin_div ckp ckn ck4i ck4ib ck4q ck4qb ck2 ck2b rstb vdd vss
Bckp ckp_level 0 v=v(ckp)-0.5*(v(vdd)+v(vss))
Bckn ckn_level 0 v=v(ckn)-0.5*(v(vdd)+v(vss))
Breset reset_level 0 v=0.5*(v(vdd)+v(vss))-v(rstb)
Asense [ckp_level ckn_level reset_level] [ckp_digital ckn_digital reset] agarin_sense

* i toggles on ckp and q copies it on ckn, so ck4q trails ck4i by half a ckd period
Ai i_bar ckp_digital NULL reset i_state i_bar agarin_divider_flop
Aq i_state ckn_digital NULL reset q_state q_bar agarin_divider_flop

* ck2 is held high in reset and toggles on ck4q, so the first ck4q rise makes it fall
Ahalf half_bar q_state reset NULL half_state half_bar agarin_half_flop

* 1 ps adc + 13 ps + 1 ps + half the ramp gives 20 ps clock to output
.model agarin_divider_flop d_dff(clk_delay=13p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p
+ data_load=0 clk_load=0 set_load=0 reset_load=0)

* clocked by the digital ck4q, 5 ps ahead of its output crossing
.model agarin_half_flop d_dff(clk_delay=19p set_delay=1p reset_delay=1p ic=1 rise_delay=1p fall_delay=1p
+ data_load=0 clk_load=0 set_load=0 reset_load=0)

Adrive [i_state i_bar q_state q_bar half_state half_bar] [i_level ib_level q_level qb_level half_level halfb_level]
+ agarin_drive
Bi ck4i 0 v=v(vss)+v(vdd,vss)*v(i_level)
Bib ck4ib 0 v=v(vss)+v(vdd,vss)*v(ib_level)
Bq ck4q 0 v=v(vss)+v(vdd,vss)*v(q_level)
Bqb ck4qb 0 v=v(vss)+v(vdd,vss)*v(qb_level)
Bhalf ck2 0 v=v(vss)+v(vdd,vss)*v(half_level)
Bhalfb ck2b 0 v=v(vss)+v(vdd,vss)*v(halfb_level)
.ends agarin_div

.subckt agarin_demux d ck4 ck4b ck2 ck2b q[3] q[2] q[1] q[0] vdd vss
Bd d_level 0 v=v(d)-0.5*(v(vdd)+v(vss))
Bck4 ck4_level 0 v=v(ck4)-0.5*(v(vdd)+v(vss))
Bck4b ck4b_level 0 v=v(ck4b)-0.5*(v(vdd)+v(vss))
Bck2 ck2_level 0 v=v(ck2)-0.5*(v(vdd)+v(vss))
Bck2b ck2b_level 0 v=v(ck2b)-0.5*(v(vdd)+v(vss))
Asense [d_level ck4_level ck4b_level ck2_level ck2b_level] [d_digital ck4_digital ck4b_digital ck2_digital ck2b_digital]
+ agarin_sense

* first rank: after each ck4 rise (b2, a1) hold two serial bits, b2 the earlier
Aa1 d_digital ck4_digital NULL NULL a1 NULL agarin_demux_flop
Ab1 d_digital ck4b_digital NULL NULL b1 NULL agarin_demux_flop
Ab2 b1 ck4_digital NULL NULL b2 NULL agarin_demux_flop

* second rank keeps the earlier pair of the word on ck2
As0 b2 ck2_digital NULL NULL s0 NULL agarin_demux_flop
As1 a1 ck2_digital NULL NULL s1 NULL agarin_demux_flop

* realign rank: all four q launched on ck2b rise
Aq0 s0 ck2b_digital NULL NULL word0 NULL agarin_output_flop
Aq1 s1 ck2b_digital NULL NULL word1 NULL agarin_output_flop
Aq2 b2 ck2b_digital NULL NULL word2 NULL agarin_output_flop
Aq3 a1 ck2b_digital NULL NULL word3 NULL agarin_output_flop

* 1 ps adc + 18 ps + 1 ps gives 20 ps clock to output inside the cell
.model agarin_demux_flop d_dff(clk_delay=18p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p
+ data_load=0 clk_load=0 set_load=0 reset_load=0)

* with half the 10 ps ramp, 20 ps from ck2b to q
.model agarin_output_flop d_dff(clk_delay=13p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p
+ data_load=0 clk_load=0 set_load=0 reset_load=0)

Adrive [word0 word1 word2 word3] [level0 level1 level2 level3] agarin_drive
Bq0 q[0] 0 v=v(vss)+v(vdd,vss)*v(level0)
Bq1 q[1] 0 v=v(vss)+v(vdd,vss)*v(level1)
Bq2 q[2] 0 v=v(vss)+v(vdd,vss)*v(level2)
Bq3 q[3] 0 v=v(vss)+v(vdd,vss)*v(level3)
.ends agarin_demux
