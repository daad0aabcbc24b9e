v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ck4}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ck4b}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ck2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ck2b}
C {opin.sym} -400 200 0 0 {name=p6 lab=q[3:0]}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {first rank on ck4 and ck4b} 0 -260 0 0 0.5 0.5 {}
T {every flop is a TSPC flop (p-latch, precharged stage, n-latch) with an output inverter, and fins are listed as stage 1 p/n, stage 2 p/n, stage 3 p/n, inverter p/n} 0 -220 0 0 0.25 0.25 {}
T {fa samples d on ck4 rise, fb on ck4b rise, fb2 moves the fb bit onto ck4 rise} 0 -202 0 0 0.25 0.25 {}
T {after each ck4 rise b2 and a1 hold two successive bits of this slicer, b2 the earlier, for 250 ps} 0 -184 0 0 0.25 0.25 {}
T {fins 4/2/2/4/3/3/2/2: 4-fin stage-1 pull-up and 4-fin stage-2 pull-down narrow the aperture} 0 -166 0 0 0.25 0.25 {}
T {setup 8.4 ps and hold 3.7 ps at tt, 11.2 and 5.1 ps at ss_hot, with junction areas (setup_hold deck, one demux on the clock, commit 3cf1a4b)} 0 -148 0 0 0.25 0.25 {}
T {in the lane ck4 is ck4qb for D0, ck4i for D180, ck4e for E90 and ck4eqb for E270} 0 -130 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 60 240 0 0 {name=Nfa1 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 80 210 0 1 {name=l1 sig_type=std_logic lab=fa_a}
C {lab_pin.sym} 40 240 0 0 {name=l2 sig_type=std_logic lab=d}
C {lab_pin.sym} 80 270 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 240 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 60 370 0 0 {name=Nfa2 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 80 340 0 1 {name=l5 sig_type=std_logic lab=fa_x}
C {lab_pin.sym} 40 370 0 0 {name=l6 sig_type=std_logic lab=ck4}
C {lab_pin.sym} 80 400 0 1 {name=l7 sig_type=std_logic lab=fa_a}
C {lab_pin.sym} 80 370 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 60 500 0 0 {name=Nfa3 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 80 470 0 1 {name=l9 sig_type=std_logic lab=fa_x}
C {lab_pin.sym} 40 500 0 0 {name=l10 sig_type=std_logic lab=d}
C {lab_pin.sym} 80 530 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 500 0 1 {name=l12 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 60 630 0 0 {name=Nfa4 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 80 600 0 1 {name=l13 sig_type=std_logic lab=fa_y}
C {lab_pin.sym} 40 630 0 0 {name=l14 sig_type=std_logic lab=ck4}
C {lab_pin.sym} 80 660 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 630 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 60 760 0 0 {name=Nfa5 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 80 730 0 1 {name=l17 sig_type=std_logic lab=fa_y}
C {lab_pin.sym} 40 760 0 0 {name=l18 sig_type=std_logic lab=fa_x}
C {lab_pin.sym} 80 790 0 1 {name=l19 sig_type=std_logic lab=fa_c}
C {lab_pin.sym} 80 760 0 1 {name=l20 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 60 890 0 0 {name=Nfa6 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 80 860 0 1 {name=l21 sig_type=std_logic lab=fa_c}
C {lab_pin.sym} 40 890 0 0 {name=l22 sig_type=std_logic lab=ck4}
C {lab_pin.sym} 80 920 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 890 0 1 {name=l24 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 60 1020 0 0 {name=Nfa7 model=pmos_lvt nfin=3 l=20n spiceprefix=}
C {lab_pin.sym} 80 990 0 1 {name=l25 sig_type=std_logic lab=fa_qn}
C {lab_pin.sym} 40 1020 0 0 {name=l26 sig_type=std_logic lab=fa_y}
C {lab_pin.sym} 80 1050 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1020 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 60 1150 0 0 {name=Nfa8 model=nmos_lvt nfin=3 l=20n spiceprefix=}
C {lab_pin.sym} 80 1120 0 1 {name=l29 sig_type=std_logic lab=fa_qn}
C {lab_pin.sym} 40 1150 0 0 {name=l30 sig_type=std_logic lab=ck4}
C {lab_pin.sym} 80 1180 0 1 {name=l31 sig_type=std_logic lab=fa_e}
C {lab_pin.sym} 80 1150 0 1 {name=l32 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 320 240 0 0 {name=Nfa9 model=nmos_lvt nfin=3 l=20n spiceprefix=}
C {lab_pin.sym} 340 210 0 1 {name=l33 sig_type=std_logic lab=fa_e}
C {lab_pin.sym} 300 240 0 0 {name=l34 sig_type=std_logic lab=fa_y}
C {lab_pin.sym} 340 270 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 240 0 1 {name=l36 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 320 370 0 0 {name=Nfaop model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 340 340 0 1 {name=l37 sig_type=std_logic lab=a1}
C {lab_pin.sym} 300 370 0 0 {name=l38 sig_type=std_logic lab=fa_qn}
C {lab_pin.sym} 340 400 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 370 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 320 500 0 0 {name=Nfaon model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 340 470 0 1 {name=l41 sig_type=std_logic lab=a1}
C {lab_pin.sym} 300 500 0 0 {name=l42 sig_type=std_logic lab=fa_qn}
C {lab_pin.sym} 340 530 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 500 0 1 {name=l44 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 320 630 0 0 {name=Nfb1 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 340 600 0 1 {name=l45 sig_type=std_logic lab=fb_a}
C {lab_pin.sym} 300 630 0 0 {name=l46 sig_type=std_logic lab=d}
C {lab_pin.sym} 340 660 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 630 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 320 760 0 0 {name=Nfb2 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 340 730 0 1 {name=l49 sig_type=std_logic lab=fb_x}
C {lab_pin.sym} 300 760 0 0 {name=l50 sig_type=std_logic lab=ck4b}
C {lab_pin.sym} 340 790 0 1 {name=l51 sig_type=std_logic lab=fb_a}
C {lab_pin.sym} 340 760 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 320 890 0 0 {name=Nfb3 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 340 860 0 1 {name=l53 sig_type=std_logic lab=fb_x}
C {lab_pin.sym} 300 890 0 0 {name=l54 sig_type=std_logic lab=d}
C {lab_pin.sym} 340 920 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 890 0 1 {name=l56 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 320 1020 0 0 {name=Nfb4 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 340 990 0 1 {name=l57 sig_type=std_logic lab=fb_y}
C {lab_pin.sym} 300 1020 0 0 {name=l58 sig_type=std_logic lab=ck4b}
C {lab_pin.sym} 340 1050 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1020 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 320 1150 0 0 {name=Nfb5 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 340 1120 0 1 {name=l61 sig_type=std_logic lab=fb_y}
C {lab_pin.sym} 300 1150 0 0 {name=l62 sig_type=std_logic lab=fb_x}
C {lab_pin.sym} 340 1180 0 1 {name=l63 sig_type=std_logic lab=fb_c}
C {lab_pin.sym} 340 1150 0 1 {name=l64 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 580 240 0 0 {name=Nfb6 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 600 210 0 1 {name=l65 sig_type=std_logic lab=fb_c}
C {lab_pin.sym} 560 240 0 0 {name=l66 sig_type=std_logic lab=ck4b}
C {lab_pin.sym} 600 270 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 240 0 1 {name=l68 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 580 370 0 0 {name=Nfb7 model=pmos_lvt nfin=3 l=20n spiceprefix=}
C {lab_pin.sym} 600 340 0 1 {name=l69 sig_type=std_logic lab=fb_qn}
C {lab_pin.sym} 560 370 0 0 {name=l70 sig_type=std_logic lab=fb_y}
C {lab_pin.sym} 600 400 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 370 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 580 500 0 0 {name=Nfb8 model=nmos_lvt nfin=3 l=20n spiceprefix=}
C {lab_pin.sym} 600 470 0 1 {name=l73 sig_type=std_logic lab=fb_qn}
C {lab_pin.sym} 560 500 0 0 {name=l74 sig_type=std_logic lab=ck4b}
C {lab_pin.sym} 600 530 0 1 {name=l75 sig_type=std_logic lab=fb_e}
C {lab_pin.sym} 600 500 0 1 {name=l76 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 580 630 0 0 {name=Nfb9 model=nmos_lvt nfin=3 l=20n spiceprefix=}
C {lab_pin.sym} 600 600 0 1 {name=l77 sig_type=std_logic lab=fb_e}
C {lab_pin.sym} 560 630 0 0 {name=l78 sig_type=std_logic lab=fb_y}
C {lab_pin.sym} 600 660 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 630 0 1 {name=l80 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 580 760 0 0 {name=Nfbop model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 600 730 0 1 {name=l81 sig_type=std_logic lab=b1}
C {lab_pin.sym} 560 760 0 0 {name=l82 sig_type=std_logic lab=fb_qn}
C {lab_pin.sym} 600 790 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 760 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 580 890 0 0 {name=Nfbon model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 600 860 0 1 {name=l85 sig_type=std_logic lab=b1}
C {lab_pin.sym} 560 890 0 0 {name=l86 sig_type=std_logic lab=fb_qn}
C {lab_pin.sym} 600 920 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 890 0 1 {name=l88 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 580 1020 0 0 {name=Nfb21 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 600 990 0 1 {name=l89 sig_type=std_logic lab=fb2_a}
C {lab_pin.sym} 560 1020 0 0 {name=l90 sig_type=std_logic lab=b1}
C {lab_pin.sym} 600 1050 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1020 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 580 1150 0 0 {name=Nfb22 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 600 1120 0 1 {name=l93 sig_type=std_logic lab=fb2_x}
C {lab_pin.sym} 560 1150 0 0 {name=l94 sig_type=std_logic lab=ck4}
C {lab_pin.sym} 600 1180 0 1 {name=l95 sig_type=std_logic lab=fb2_a}
C {lab_pin.sym} 600 1150 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 240 0 0 {name=Nfb23 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 860 210 0 1 {name=l97 sig_type=std_logic lab=fb2_x}
C {lab_pin.sym} 820 240 0 0 {name=l98 sig_type=std_logic lab=b1}
C {lab_pin.sym} 860 270 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 240 0 1 {name=l100 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 840 370 0 0 {name=Nfb24 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 860 340 0 1 {name=l101 sig_type=std_logic lab=fb2_y}
C {lab_pin.sym} 820 370 0 0 {name=l102 sig_type=std_logic lab=ck4}
C {lab_pin.sym} 860 400 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 370 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 500 0 0 {name=Nfb25 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 860 470 0 1 {name=l105 sig_type=std_logic lab=fb2_y}
C {lab_pin.sym} 820 500 0 0 {name=l106 sig_type=std_logic lab=fb2_x}
C {lab_pin.sym} 860 530 0 1 {name=l107 sig_type=std_logic lab=fb2_c}
C {lab_pin.sym} 860 500 0 1 {name=l108 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 840 630 0 0 {name=Nfb26 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 860 600 0 1 {name=l109 sig_type=std_logic lab=fb2_c}
C {lab_pin.sym} 820 630 0 0 {name=l110 sig_type=std_logic lab=ck4}
C {lab_pin.sym} 860 660 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 630 0 1 {name=l112 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 840 760 0 0 {name=Nfb27 model=pmos_lvt nfin=3 l=20n spiceprefix=}
C {lab_pin.sym} 860 730 0 1 {name=l113 sig_type=std_logic lab=fb2_qn}
C {lab_pin.sym} 820 760 0 0 {name=l114 sig_type=std_logic lab=fb2_y}
C {lab_pin.sym} 860 790 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 760 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 840 890 0 0 {name=Nfb28 model=nmos_lvt nfin=3 l=20n spiceprefix=}
C {lab_pin.sym} 860 860 0 1 {name=l117 sig_type=std_logic lab=fb2_qn}
C {lab_pin.sym} 820 890 0 0 {name=l118 sig_type=std_logic lab=ck4}
C {lab_pin.sym} 860 920 0 1 {name=l119 sig_type=std_logic lab=fb2_e}
C {lab_pin.sym} 860 890 0 1 {name=l120 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 840 1020 0 0 {name=Nfb29 model=nmos_lvt nfin=3 l=20n spiceprefix=}
C {lab_pin.sym} 860 990 0 1 {name=l121 sig_type=std_logic lab=fb2_e}
C {lab_pin.sym} 820 1020 0 0 {name=l122 sig_type=std_logic lab=fb2_y}
C {lab_pin.sym} 860 1050 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1020 0 1 {name=l124 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 840 1150 0 0 {name=Nfb2op model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 860 1120 0 1 {name=l125 sig_type=std_logic lab=b2}
C {lab_pin.sym} 820 1150 0 0 {name=l126 sig_type=std_logic lab=fb2_qn}
C {lab_pin.sym} 860 1180 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1150 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1100 240 0 0 {name=Nfb2on model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1120 210 0 1 {name=l129 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1080 240 0 0 {name=l130 sig_type=std_logic lab=fb2_qn}
C {lab_pin.sym} 1120 270 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 240 0 1 {name=l132 sig_type=std_logic lab=vss}
T {second rank on ck2 and ck2b} 1500 -260 0 0 0.5 0.5 {}
T {the ck2 flops keep the earlier pair of a word and the ck2b flops the later pair} 1500 -220 0 0 0.25 0.25 {}
T {with those ck4 choices a ck2 edge comes 66 ps or more after a first-rank change at tt (div_tran, setup_hold)} 1500 -202 0 0 0.25 0.25 {}
T {fins 1/1/1/2/2/2/1/1: the 2 GHz clock leaves 250 ps to settle} 1500 -184 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 1560 120 0 0 {name=Nfr01 model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 1580 90 0 1 {name=l133 sig_type=std_logic lab=fr0_a}
C {lab_pin.sym} 1540 120 0 0 {name=l134 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1580 150 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 120 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1560 250 0 0 {name=Nfr02 model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 1580 220 0 1 {name=l137 sig_type=std_logic lab=fr0_x}
C {lab_pin.sym} 1540 250 0 0 {name=l138 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 1580 280 0 1 {name=l139 sig_type=std_logic lab=fr0_a}
C {lab_pin.sym} 1580 250 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1560 380 0 0 {name=Nfr03 model=nmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 1580 350 0 1 {name=l141 sig_type=std_logic lab=fr0_x}
C {lab_pin.sym} 1540 380 0 0 {name=l142 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1580 410 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 380 0 1 {name=l144 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1560 510 0 0 {name=Nfr04 model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 1580 480 0 1 {name=l145 sig_type=std_logic lab=fr0_y}
C {lab_pin.sym} 1540 510 0 0 {name=l146 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 1580 540 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 510 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1560 640 0 0 {name=Nfr05 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1580 610 0 1 {name=l149 sig_type=std_logic lab=fr0_y}
C {lab_pin.sym} 1540 640 0 0 {name=l150 sig_type=std_logic lab=fr0_x}
C {lab_pin.sym} 1580 670 0 1 {name=l151 sig_type=std_logic lab=fr0_c}
C {lab_pin.sym} 1580 640 0 1 {name=l152 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1560 770 0 0 {name=Nfr06 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1580 740 0 1 {name=l153 sig_type=std_logic lab=fr0_c}
C {lab_pin.sym} 1540 770 0 0 {name=l154 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 1580 800 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 770 0 1 {name=l156 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1560 900 0 0 {name=Nfr07 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1580 870 0 1 {name=l157 sig_type=std_logic lab=fr0_qn}
C {lab_pin.sym} 1540 900 0 0 {name=l158 sig_type=std_logic lab=fr0_y}
C {lab_pin.sym} 1580 930 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 900 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1560 1030 0 0 {name=Nfr08 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1580 1000 0 1 {name=l161 sig_type=std_logic lab=fr0_qn}
C {lab_pin.sym} 1540 1030 0 0 {name=l162 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 1580 1060 0 1 {name=l163 sig_type=std_logic lab=fr0_e}
C {lab_pin.sym} 1580 1030 0 1 {name=l164 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1820 120 0 0 {name=Nfr09 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1840 90 0 1 {name=l165 sig_type=std_logic lab=fr0_e}
C {lab_pin.sym} 1800 120 0 0 {name=l166 sig_type=std_logic lab=fr0_y}
C {lab_pin.sym} 1840 150 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 120 0 1 {name=l168 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1820 250 0 0 {name=Nfr0op model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 1840 220 0 1 {name=l169 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1800 250 0 0 {name=l170 sig_type=std_logic lab=fr0_qn}
C {lab_pin.sym} 1840 280 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 250 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1820 380 0 0 {name=Nfr0on model=nmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 1840 350 0 1 {name=l173 sig_type=std_logic lab=s0}
C {lab_pin.sym} 1800 380 0 0 {name=l174 sig_type=std_logic lab=fr0_qn}
C {lab_pin.sym} 1840 410 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 380 0 1 {name=l176 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1820 510 0 0 {name=Nfr11 model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 1840 480 0 1 {name=l177 sig_type=std_logic lab=fr1_a}
C {lab_pin.sym} 1800 510 0 0 {name=l178 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1840 540 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 510 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1820 640 0 0 {name=Nfr12 model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 1840 610 0 1 {name=l181 sig_type=std_logic lab=fr1_x}
C {lab_pin.sym} 1800 640 0 0 {name=l182 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 1840 670 0 1 {name=l183 sig_type=std_logic lab=fr1_a}
C {lab_pin.sym} 1840 640 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1820 770 0 0 {name=Nfr13 model=nmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 1840 740 0 1 {name=l185 sig_type=std_logic lab=fr1_x}
C {lab_pin.sym} 1800 770 0 0 {name=l186 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1840 800 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 770 0 1 {name=l188 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1820 900 0 0 {name=Nfr14 model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 1840 870 0 1 {name=l189 sig_type=std_logic lab=fr1_y}
C {lab_pin.sym} 1800 900 0 0 {name=l190 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 1840 930 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 900 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1820 1030 0 0 {name=Nfr15 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1840 1000 0 1 {name=l193 sig_type=std_logic lab=fr1_y}
C {lab_pin.sym} 1800 1030 0 0 {name=l194 sig_type=std_logic lab=fr1_x}
C {lab_pin.sym} 1840 1060 0 1 {name=l195 sig_type=std_logic lab=fr1_c}
C {lab_pin.sym} 1840 1030 0 1 {name=l196 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 2080 120 0 0 {name=Nfr16 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2100 90 0 1 {name=l197 sig_type=std_logic lab=fr1_c}
C {lab_pin.sym} 2060 120 0 0 {name=l198 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 2100 150 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 120 0 1 {name=l200 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2080 250 0 0 {name=Nfr17 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2100 220 0 1 {name=l201 sig_type=std_logic lab=fr1_qn}
C {lab_pin.sym} 2060 250 0 0 {name=l202 sig_type=std_logic lab=fr1_y}
C {lab_pin.sym} 2100 280 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 250 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2080 380 0 0 {name=Nfr18 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2100 350 0 1 {name=l205 sig_type=std_logic lab=fr1_qn}
C {lab_pin.sym} 2060 380 0 0 {name=l206 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 2100 410 0 1 {name=l207 sig_type=std_logic lab=fr1_e}
C {lab_pin.sym} 2100 380 0 1 {name=l208 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 2080 510 0 0 {name=Nfr19 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2100 480 0 1 {name=l209 sig_type=std_logic lab=fr1_e}
C {lab_pin.sym} 2060 510 0 0 {name=l210 sig_type=std_logic lab=fr1_y}
C {lab_pin.sym} 2100 540 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 510 0 1 {name=l212 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2080 640 0 0 {name=Nfr1op model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 2100 610 0 1 {name=l213 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2060 640 0 0 {name=l214 sig_type=std_logic lab=fr1_qn}
C {lab_pin.sym} 2100 670 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 640 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2080 770 0 0 {name=Nfr1on model=nmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 2100 740 0 1 {name=l217 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2060 770 0 0 {name=l218 sig_type=std_logic lab=fr1_qn}
C {lab_pin.sym} 2100 800 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 770 0 1 {name=l220 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2080 900 0 0 {name=Nff21 model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 2100 870 0 1 {name=l221 sig_type=std_logic lab=ff2_a}
C {lab_pin.sym} 2060 900 0 0 {name=l222 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2100 930 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 900 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 2080 1030 0 0 {name=Nff22 model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 2100 1000 0 1 {name=l225 sig_type=std_logic lab=ff2_x}
C {lab_pin.sym} 2060 1030 0 0 {name=l226 sig_type=std_logic lab=ck2b}
C {lab_pin.sym} 2100 1060 0 1 {name=l227 sig_type=std_logic lab=ff2_a}
C {lab_pin.sym} 2100 1030 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2340 120 0 0 {name=Nff23 model=nmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 2360 90 0 1 {name=l229 sig_type=std_logic lab=ff2_x}
C {lab_pin.sym} 2320 120 0 0 {name=l230 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2360 150 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 120 0 1 {name=l232 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2340 250 0 0 {name=Nff24 model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 2360 220 0 1 {name=l233 sig_type=std_logic lab=ff2_y}
C {lab_pin.sym} 2320 250 0 0 {name=l234 sig_type=std_logic lab=ck2b}
C {lab_pin.sym} 2360 280 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 250 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2340 380 0 0 {name=Nff25 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2360 350 0 1 {name=l237 sig_type=std_logic lab=ff2_y}
C {lab_pin.sym} 2320 380 0 0 {name=l238 sig_type=std_logic lab=ff2_x}
C {lab_pin.sym} 2360 410 0 1 {name=l239 sig_type=std_logic lab=ff2_c}
C {lab_pin.sym} 2360 380 0 1 {name=l240 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 2340 510 0 0 {name=Nff26 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2360 480 0 1 {name=l241 sig_type=std_logic lab=ff2_c}
C {lab_pin.sym} 2320 510 0 0 {name=l242 sig_type=std_logic lab=ck2b}
C {lab_pin.sym} 2360 540 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 510 0 1 {name=l244 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2340 640 0 0 {name=Nff27 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2360 610 0 1 {name=l245 sig_type=std_logic lab=ff2_qn}
C {lab_pin.sym} 2320 640 0 0 {name=l246 sig_type=std_logic lab=ff2_y}
C {lab_pin.sym} 2360 670 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 640 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2340 770 0 0 {name=Nff28 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2360 740 0 1 {name=l249 sig_type=std_logic lab=ff2_qn}
C {lab_pin.sym} 2320 770 0 0 {name=l250 sig_type=std_logic lab=ck2b}
C {lab_pin.sym} 2360 800 0 1 {name=l251 sig_type=std_logic lab=ff2_e}
C {lab_pin.sym} 2360 770 0 1 {name=l252 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 2340 900 0 0 {name=Nff29 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2360 870 0 1 {name=l253 sig_type=std_logic lab=ff2_e}
C {lab_pin.sym} 2320 900 0 0 {name=l254 sig_type=std_logic lab=ff2_y}
C {lab_pin.sym} 2360 930 0 1 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 900 0 1 {name=l256 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2340 1030 0 0 {name=Nff2op model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2360 1000 0 1 {name=l257 sig_type=std_logic lab=q[2]}
C {lab_pin.sym} 2320 1030 0 0 {name=l258 sig_type=std_logic lab=ff2_qn}
C {lab_pin.sym} 2360 1060 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 1030 0 1 {name=l260 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2600 120 0 0 {name=Nff2on model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2620 90 0 1 {name=l261 sig_type=std_logic lab=q[2]}
C {lab_pin.sym} 2580 120 0 0 {name=l262 sig_type=std_logic lab=ff2_qn}
C {lab_pin.sym} 2620 150 0 1 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 120 0 1 {name=l264 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2600 250 0 0 {name=Nff31 model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 2620 220 0 1 {name=l265 sig_type=std_logic lab=ff3_a}
C {lab_pin.sym} 2580 250 0 0 {name=l266 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2620 280 0 1 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 250 0 1 {name=l268 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 2600 380 0 0 {name=Nff32 model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 2620 350 0 1 {name=l269 sig_type=std_logic lab=ff3_x}
C {lab_pin.sym} 2580 380 0 0 {name=l270 sig_type=std_logic lab=ck2b}
C {lab_pin.sym} 2620 410 0 1 {name=l271 sig_type=std_logic lab=ff3_a}
C {lab_pin.sym} 2620 380 0 1 {name=l272 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2600 510 0 0 {name=Nff33 model=nmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 2620 480 0 1 {name=l273 sig_type=std_logic lab=ff3_x}
C {lab_pin.sym} 2580 510 0 0 {name=l274 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2620 540 0 1 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 510 0 1 {name=l276 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2600 640 0 0 {name=Nff34 model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 2620 610 0 1 {name=l277 sig_type=std_logic lab=ff3_y}
C {lab_pin.sym} 2580 640 0 0 {name=l278 sig_type=std_logic lab=ck2b}
C {lab_pin.sym} 2620 670 0 1 {name=l279 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 640 0 1 {name=l280 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2600 770 0 0 {name=Nff35 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2620 740 0 1 {name=l281 sig_type=std_logic lab=ff3_y}
C {lab_pin.sym} 2580 770 0 0 {name=l282 sig_type=std_logic lab=ff3_x}
C {lab_pin.sym} 2620 800 0 1 {name=l283 sig_type=std_logic lab=ff3_c}
C {lab_pin.sym} 2620 770 0 1 {name=l284 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 2600 900 0 0 {name=Nff36 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2620 870 0 1 {name=l285 sig_type=std_logic lab=ff3_c}
C {lab_pin.sym} 2580 900 0 0 {name=l286 sig_type=std_logic lab=ck2b}
C {lab_pin.sym} 2620 930 0 1 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 900 0 1 {name=l288 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2600 1030 0 0 {name=Nff37 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2620 1000 0 1 {name=l289 sig_type=std_logic lab=ff3_qn}
C {lab_pin.sym} 2580 1030 0 0 {name=l290 sig_type=std_logic lab=ff3_y}
C {lab_pin.sym} 2620 1060 0 1 {name=l291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 1030 0 1 {name=l292 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2860 120 0 0 {name=Nff38 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2880 90 0 1 {name=l293 sig_type=std_logic lab=ff3_qn}
C {lab_pin.sym} 2840 120 0 0 {name=l294 sig_type=std_logic lab=ck2b}
C {lab_pin.sym} 2880 150 0 1 {name=l295 sig_type=std_logic lab=ff3_e}
C {lab_pin.sym} 2880 120 0 1 {name=l296 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 2860 250 0 0 {name=Nff39 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2880 220 0 1 {name=l297 sig_type=std_logic lab=ff3_e}
C {lab_pin.sym} 2840 250 0 0 {name=l298 sig_type=std_logic lab=ff3_y}
C {lab_pin.sym} 2880 280 0 1 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 250 0 1 {name=l300 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2860 380 0 0 {name=Nff3op model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2880 350 0 1 {name=l301 sig_type=std_logic lab=q[3]}
C {lab_pin.sym} 2840 380 0 0 {name=l302 sig_type=std_logic lab=ff3_qn}
C {lab_pin.sym} 2880 410 0 1 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2880 380 0 1 {name=l304 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2860 510 0 0 {name=Nff3on model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2880 480 0 1 {name=l305 sig_type=std_logic lab=q[3]}
C {lab_pin.sym} 2840 510 0 0 {name=l306 sig_type=std_logic lab=ff3_qn}
C {lab_pin.sym} 2880 540 0 1 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 510 0 1 {name=l308 sig_type=std_logic lab=vss}
T {realign on ck2b} 3260 -260 0 0 0.5 0.5 {}
T {s0 and s1 are retimed onto ck2b rise, so q[3:0] all change after ck2 falls} 3260 -220 0 0 0.25 0.25 {}
T {q[0] holds the earliest bit and the logic captures on ck2 rise} 3260 -202 0 0 0.25 0.25 {}
T {fins 1/1/1/2/2/2/2/2: the output inverter drives one logic flop input and the wire} 3260 -184 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 3320 120 0 0 {name=Nfo01 model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 3340 90 0 1 {name=l309 sig_type=std_logic lab=fo0_a}
C {lab_pin.sym} 3300 120 0 0 {name=l310 sig_type=std_logic lab=s0}
C {lab_pin.sym} 3340 150 0 1 {name=l311 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3340 120 0 1 {name=l312 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 3320 250 0 0 {name=Nfo02 model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 3340 220 0 1 {name=l313 sig_type=std_logic lab=fo0_x}
C {lab_pin.sym} 3300 250 0 0 {name=l314 sig_type=std_logic lab=ck2b}
C {lab_pin.sym} 3340 280 0 1 {name=l315 sig_type=std_logic lab=fo0_a}
C {lab_pin.sym} 3340 250 0 1 {name=l316 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3320 380 0 0 {name=Nfo03 model=nmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 3340 350 0 1 {name=l317 sig_type=std_logic lab=fo0_x}
C {lab_pin.sym} 3300 380 0 0 {name=l318 sig_type=std_logic lab=s0}
C {lab_pin.sym} 3340 410 0 1 {name=l319 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3340 380 0 1 {name=l320 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 3320 510 0 0 {name=Nfo04 model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 3340 480 0 1 {name=l321 sig_type=std_logic lab=fo0_y}
C {lab_pin.sym} 3300 510 0 0 {name=l322 sig_type=std_logic lab=ck2b}
C {lab_pin.sym} 3340 540 0 1 {name=l323 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3340 510 0 1 {name=l324 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3320 640 0 0 {name=Nfo05 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3340 610 0 1 {name=l325 sig_type=std_logic lab=fo0_y}
C {lab_pin.sym} 3300 640 0 0 {name=l326 sig_type=std_logic lab=fo0_x}
C {lab_pin.sym} 3340 670 0 1 {name=l327 sig_type=std_logic lab=fo0_c}
C {lab_pin.sym} 3340 640 0 1 {name=l328 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 3320 770 0 0 {name=Nfo06 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3340 740 0 1 {name=l329 sig_type=std_logic lab=fo0_c}
C {lab_pin.sym} 3300 770 0 0 {name=l330 sig_type=std_logic lab=ck2b}
C {lab_pin.sym} 3340 800 0 1 {name=l331 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3340 770 0 1 {name=l332 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 3320 900 0 0 {name=Nfo07 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3340 870 0 1 {name=l333 sig_type=std_logic lab=fo0_qn}
C {lab_pin.sym} 3300 900 0 0 {name=l334 sig_type=std_logic lab=fo0_y}
C {lab_pin.sym} 3340 930 0 1 {name=l335 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3340 900 0 1 {name=l336 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3320 1030 0 0 {name=Nfo08 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3340 1000 0 1 {name=l337 sig_type=std_logic lab=fo0_qn}
C {lab_pin.sym} 3300 1030 0 0 {name=l338 sig_type=std_logic lab=ck2b}
C {lab_pin.sym} 3340 1060 0 1 {name=l339 sig_type=std_logic lab=fo0_e}
C {lab_pin.sym} 3340 1030 0 1 {name=l340 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 3580 120 0 0 {name=Nfo09 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3600 90 0 1 {name=l341 sig_type=std_logic lab=fo0_e}
C {lab_pin.sym} 3560 120 0 0 {name=l342 sig_type=std_logic lab=fo0_y}
C {lab_pin.sym} 3600 150 0 1 {name=l343 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3600 120 0 1 {name=l344 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 3580 250 0 0 {name=Nfo0op model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3600 220 0 1 {name=l345 sig_type=std_logic lab=q[0]}
C {lab_pin.sym} 3560 250 0 0 {name=l346 sig_type=std_logic lab=fo0_qn}
C {lab_pin.sym} 3600 280 0 1 {name=l347 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3600 250 0 1 {name=l348 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3580 380 0 0 {name=Nfo0on model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3600 350 0 1 {name=l349 sig_type=std_logic lab=q[0]}
C {lab_pin.sym} 3560 380 0 0 {name=l350 sig_type=std_logic lab=fo0_qn}
C {lab_pin.sym} 3600 410 0 1 {name=l351 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3600 380 0 1 {name=l352 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 3580 510 0 0 {name=Nfo11 model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 3600 480 0 1 {name=l353 sig_type=std_logic lab=fo1_a}
C {lab_pin.sym} 3560 510 0 0 {name=l354 sig_type=std_logic lab=s1}
C {lab_pin.sym} 3600 540 0 1 {name=l355 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3600 510 0 1 {name=l356 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 3580 640 0 0 {name=Nfo12 model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 3600 610 0 1 {name=l357 sig_type=std_logic lab=fo1_x}
C {lab_pin.sym} 3560 640 0 0 {name=l358 sig_type=std_logic lab=ck2b}
C {lab_pin.sym} 3600 670 0 1 {name=l359 sig_type=std_logic lab=fo1_a}
C {lab_pin.sym} 3600 640 0 1 {name=l360 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3580 770 0 0 {name=Nfo13 model=nmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 3600 740 0 1 {name=l361 sig_type=std_logic lab=fo1_x}
C {lab_pin.sym} 3560 770 0 0 {name=l362 sig_type=std_logic lab=s1}
C {lab_pin.sym} 3600 800 0 1 {name=l363 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3600 770 0 1 {name=l364 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 3580 900 0 0 {name=Nfo14 model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 3600 870 0 1 {name=l365 sig_type=std_logic lab=fo1_y}
C {lab_pin.sym} 3560 900 0 0 {name=l366 sig_type=std_logic lab=ck2b}
C {lab_pin.sym} 3600 930 0 1 {name=l367 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3600 900 0 1 {name=l368 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3580 1030 0 0 {name=Nfo15 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3600 1000 0 1 {name=l369 sig_type=std_logic lab=fo1_y}
C {lab_pin.sym} 3560 1030 0 0 {name=l370 sig_type=std_logic lab=fo1_x}
C {lab_pin.sym} 3600 1060 0 1 {name=l371 sig_type=std_logic lab=fo1_c}
C {lab_pin.sym} 3600 1030 0 1 {name=l372 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 3840 120 0 0 {name=Nfo16 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3860 90 0 1 {name=l373 sig_type=std_logic lab=fo1_c}
C {lab_pin.sym} 3820 120 0 0 {name=l374 sig_type=std_logic lab=ck2b}
C {lab_pin.sym} 3860 150 0 1 {name=l375 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3860 120 0 1 {name=l376 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 3840 250 0 0 {name=Nfo17 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3860 220 0 1 {name=l377 sig_type=std_logic lab=fo1_qn}
C {lab_pin.sym} 3820 250 0 0 {name=l378 sig_type=std_logic lab=fo1_y}
C {lab_pin.sym} 3860 280 0 1 {name=l379 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3860 250 0 1 {name=l380 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3840 380 0 0 {name=Nfo18 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3860 350 0 1 {name=l381 sig_type=std_logic lab=fo1_qn}
C {lab_pin.sym} 3820 380 0 0 {name=l382 sig_type=std_logic lab=ck2b}
C {lab_pin.sym} 3860 410 0 1 {name=l383 sig_type=std_logic lab=fo1_e}
C {lab_pin.sym} 3860 380 0 1 {name=l384 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 3840 510 0 0 {name=Nfo19 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3860 480 0 1 {name=l385 sig_type=std_logic lab=fo1_e}
C {lab_pin.sym} 3820 510 0 0 {name=l386 sig_type=std_logic lab=fo1_y}
C {lab_pin.sym} 3860 540 0 1 {name=l387 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3860 510 0 1 {name=l388 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 3840 640 0 0 {name=Nfo1op model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3860 610 0 1 {name=l389 sig_type=std_logic lab=q[1]}
C {lab_pin.sym} 3820 640 0 0 {name=l390 sig_type=std_logic lab=fo1_qn}
C {lab_pin.sym} 3860 670 0 1 {name=l391 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3860 640 0 1 {name=l392 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3840 770 0 0 {name=Nfo1on model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3860 740 0 1 {name=l393 sig_type=std_logic lab=q[1]}
C {lab_pin.sym} 3820 770 0 0 {name=l394 sig_type=std_logic lab=fo1_qn}
C {lab_pin.sym} 3860 800 0 1 {name=l395 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3860 770 0 1 {name=l396 sig_type=std_logic lab=vss}
T {clock balance} 4240 -260 0 0 0.5 0.5 {}
T {ck4b drives one flop against two on ck4, and ck2 two against four on ck2b} 4240 -220 0 0 0.25 0.25 {}
T {gate-only copies of the clock devices even the loads, so complementary divider outputs stay matched} 4240 -202 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 4300 80 0 0 {name=Nmk4b0ap model=pmos_lvt nfin=6 l=20n spiceprefix=}
C {lab_pin.sym} 4320 50 0 1 {name=l397 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4280 80 0 0 {name=l398 sig_type=std_logic lab=ck4b}
C {lab_pin.sym} 4320 110 0 1 {name=l399 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4320 80 0 1 {name=l400 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 4300 210 0 0 {name=Nmk4b0an model=nmos_lvt nfin=7 l=20n spiceprefix=}
C {lab_pin.sym} 4320 180 0 1 {name=l401 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4280 210 0 0 {name=l402 sig_type=std_logic lab=ck4b}
C {lab_pin.sym} 4320 240 0 1 {name=l403 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4320 210 0 1 {name=l404 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 4300 340 0 0 {name=Nmk20ap model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4320 310 0 1 {name=l405 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4280 340 0 0 {name=l406 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 4320 370 0 1 {name=l407 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4320 340 0 1 {name=l408 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 4300 470 0 0 {name=Nmk20an model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 4320 440 0 1 {name=l409 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4280 470 0 0 {name=l410 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 4320 500 0 1 {name=l411 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4320 470 0 1 {name=l412 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 4300 600 0 0 {name=Nmk21ap model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4320 570 0 1 {name=l413 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4280 600 0 0 {name=l414 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 4320 630 0 1 {name=l415 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4320 600 0 1 {name=l416 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 4300 730 0 0 {name=Nmk21an model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 4320 700 0 1 {name=l417 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4280 730 0 0 {name=l418 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 4320 760 0 1 {name=l419 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4320 730 0 1 {name=l420 sig_type=std_logic lab=vss}
