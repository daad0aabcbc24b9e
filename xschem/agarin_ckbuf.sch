v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -600 0 0 {name=p1 lab=cki_p}
C {ipin.sym} 0 -560 0 0 {name=p2 lab=cki_n}
C {ipin.sym} 0 -520 0 0 {name=p3 lab=ckq_p}
C {ipin.sym} 0 -480 0 0 {name=p4 lab=ckq_n}
C {ipin.sym} 0 -440 0 0 {name=p5 lab=ibias}
C {opin.sym} 0 -400 0 0 {name=p6 lab=ckip}
C {opin.sym} 0 -360 0 0 {name=p7 lab=ckin}
C {opin.sym} 0 -320 0 0 {name=p8 lab=ckqp}
C {opin.sym} 0 -280 0 0 {name=p9 lab=ckqn}
C {iopin.sym} 0 -240 0 0 {name=p10 lab=vdd}
C {iopin.sym} 0 -200 0 0 {name=p11 lab=vss}
T {agarin_ckbuf: CML quadrature clock buffer} -40 -800 0 0 0.5 0.5 {}
T {bias} 300 -640 0 0 0.3 0.3 {}
C {asap7_nfet.sym} 360 -520 0 0 {name=Nbias model=nmos_lvt nfin=32 l=20n spiceprefix=""}
C {lab_pin.sym} 380 -550 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 340 -520 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 380 -490 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -520 0 1 {name=l4 sig_type=std_logic lab=vss}
T {I stage} 700 -640 0 0 0.3 0.3 {}
C {agarin_res.sym} 760 -520 0 0 {name=Rip value=490}
C {lab_pin.sym} 760 -550 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 -490 0 1 {name=l6 sig_type=std_logic lab=ckip}
C {agarin_res.sym} 1060 -520 0 0 {name=Rin value=490}
C {lab_pin.sym} 1060 -550 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -490 0 1 {name=l8 sig_type=std_logic lab=ckin}
C {asap7_nfet.sym} 740 -360 0 0 {name=Nip model=nmos_lvt nfin=96 l=20n spiceprefix=""}
C {lab_pin.sym} 760 -390 0 1 {name=l9 sig_type=std_logic lab=ckin}
C {lab_pin.sym} 720 -360 0 0 {name=l10 sig_type=std_logic lab=cki_p}
C {lab_pin.sym} 760 -330 0 1 {name=l11 sig_type=std_logic lab=ti}
C {lab_pin.sym} 760 -360 0 1 {name=l12 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1040 -360 0 0 {name=Nin model=nmos_lvt nfin=96 l=20n spiceprefix=""}
C {lab_pin.sym} 1060 -390 0 1 {name=l13 sig_type=std_logic lab=ckip}
C {lab_pin.sym} 1020 -360 0 0 {name=l14 sig_type=std_logic lab=cki_n}
C {lab_pin.sym} 1060 -330 0 1 {name=l15 sig_type=std_logic lab=ti}
C {lab_pin.sym} 1060 -360 0 1 {name=l16 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 890 -200 0 0 {name=Nti model=nmos_lvt nfin=192 l=20n spiceprefix=""}
C {lab_pin.sym} 910 -230 0 1 {name=l17 sig_type=std_logic lab=ti}
C {lab_pin.sym} 870 -200 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 910 -170 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 910 -200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Q stage} 1500 -640 0 0 0.3 0.3 {}
C {agarin_res.sym} 1560 -520 0 0 {name=Rqp value=490}
C {lab_pin.sym} 1560 -550 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 -490 0 1 {name=l22 sig_type=std_logic lab=ckqp}
C {agarin_res.sym} 1860 -520 0 0 {name=Rqn value=490}
C {lab_pin.sym} 1860 -550 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 -490 0 1 {name=l24 sig_type=std_logic lab=ckqn}
C {asap7_nfet.sym} 1540 -360 0 0 {name=Nqp model=nmos_lvt nfin=96 l=20n spiceprefix=""}
C {lab_pin.sym} 1560 -390 0 1 {name=l25 sig_type=std_logic lab=ckqn}
C {lab_pin.sym} 1520 -360 0 0 {name=l26 sig_type=std_logic lab=ckq_p}
C {lab_pin.sym} 1560 -330 0 1 {name=l27 sig_type=std_logic lab=tq}
C {lab_pin.sym} 1560 -360 0 1 {name=l28 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1840 -360 0 0 {name=Nqn model=nmos_lvt nfin=96 l=20n spiceprefix=""}
C {lab_pin.sym} 1860 -390 0 1 {name=l29 sig_type=std_logic lab=ckqp}
C {lab_pin.sym} 1820 -360 0 0 {name=l30 sig_type=std_logic lab=ckq_n}
C {lab_pin.sym} 1860 -330 0 1 {name=l31 sig_type=std_logic lab=tq}
C {lab_pin.sym} 1860 -360 0 1 {name=l32 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1690 -200 0 0 {name=Ntq model=nmos_lvt nfin=192 l=20n spiceprefix=""}
C {lab_pin.sym} 1710 -230 0 1 {name=l33 sig_type=std_logic lab=tq}
C {lab_pin.sym} 1670 -200 0 0 {name=l34 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1710 -170 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1710 -200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {Nbias 32 fins: ibias (100 uA at tt) at 3.1 uA a fin, the density of the
interpolator's unit tails. Nti, Ntq 192 fins: 6 ibias a stage, 0.59 mA at tt,
1.19 mA for both stages (pi_operating_point at commit 10a5691).} 300 -440 0 0 0.22 0.22 {}
T {Loads 490 ohm x 6 ibias = 0.42 vdd a side at every rscale, so the interpolator
inputs swing from vdd down to 0.58 vdd. Their tails keep 75 mV above vdsat at ss_hot
and 88 mV at ss_cold (code 0), what the earlier 0.70 V bench clocks gave them.
583 ohm (0.5 vdd) left 53 mV at ss_hot with no better settling of the curve. The
interpolator's pairs steer 90 % of their current at 0.25 V of input at ss_hot.
Edges 10-90 % of 24 ps at tt and 27 ps at ss_hot into both interpolators
(pi_operating_point and curve runs at commit 10a5691).} 700 -120 0 0 0.22 0.22 {}
T {96-fin pairs at 3 uA a fin (balanced): with the bench clocks at 0.75 vdd common mode
the buffer's own tails keep 98 mV above vdsat at ss_hot and 92 mV at ss_cold.
48-fin pairs left 46 mV at ss_hot in the first sizing, made without junction areas.} 1500 -120 0 0 0.22 0.22 {}
