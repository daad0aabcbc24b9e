v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ckp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ckn}
C {opin.sym} -400 80 0 0 {name=p3 lab=ck4i}
C {opin.sym} -400 120 0 0 {name=p4 lab=ck4ib}
C {opin.sym} -400 160 0 0 {name=p5 lab=ck4q}
C {opin.sym} -400 200 0 0 {name=p6 lab=ck4qb}
C {opin.sym} -400 240 0 0 {name=p7 lab=ck2}
C {opin.sym} -400 280 0 0 {name=p8 lab=ck2b}
C {ipin.sym} -400 320 0 0 {name=p9 lab=rstb}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
T {reset input} 0 -260 0 0 0.5 0.5 {}
T {rstb is a static level; two inverters square up its slow edge} 0 -220 0 0 0.25 0.25 {}
T {rst drives the 2 GHz force device, rstbi every other reset input} 0 -202 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 60 80 0 0 {name=Nr1p model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 80 50 0 1 {name=l1 sig_type=std_logic lab=rst}
C {lab_pin.sym} 40 80 0 0 {name=l2 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 80 110 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 80 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 60 210 0 0 {name=Nr1n model=nmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 80 180 0 1 {name=l5 sig_type=std_logic lab=rst}
C {lab_pin.sym} 40 210 0 0 {name=l6 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 80 240 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 210 0 1 {name=l8 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 60 340 0 0 {name=Nr2p model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 80 310 0 1 {name=l9 sig_type=std_logic lab=rstbi}
C {lab_pin.sym} 40 340 0 0 {name=l10 sig_type=std_logic lab=rst}
C {lab_pin.sym} 80 370 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 340 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 60 470 0 0 {name=Nr2n model=nmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 80 440 0 1 {name=l13 sig_type=std_logic lab=rstbi}
C {lab_pin.sym} 40 470 0 0 {name=l14 sig_type=std_logic lab=rst}
C {lab_pin.sym} 80 500 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 470 0 1 {name=l16 sig_type=std_logic lab=vss}
T {4 GHz in-phase divider} 460 -260 0 0 0.5 0.5 {}
T {fi toggles on every ckp rise, so it has no stuck state} 460 -220 0 0 0.25 0.25 {}
T {nand input holds fi at 0 while rstbi is low} 460 -202 0 0 0.25 0.25 {}
T {fib copies fi one ckp rise later: its output is the exact complement with the same clock-to-q} 460 -184 0 0 0.25 0.25 {}
T {core fins [2, 2, 2, 4, 4, 8, 2, 2], sized so a clock edge discharges y before d can move} 460 -166 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 520 160 0 0 {name=Nfi1 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 540 130 0 1 {name=l17 sig_type=std_logic lab=fi_a}
C {lab_pin.sym} 500 160 0 0 {name=l18 sig_type=std_logic lab=fi_qn}
C {lab_pin.sym} 540 190 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 160 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 520 290 0 0 {name=Nfi1r model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 540 260 0 1 {name=l21 sig_type=std_logic lab=fi_a}
C {lab_pin.sym} 500 290 0 0 {name=l22 sig_type=std_logic lab=rstbi}
C {lab_pin.sym} 540 320 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 290 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 520 420 0 0 {name=Nfi2 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 540 390 0 1 {name=l25 sig_type=std_logic lab=fi_x}
C {lab_pin.sym} 500 420 0 0 {name=l26 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 540 450 0 1 {name=l27 sig_type=std_logic lab=fi_a}
C {lab_pin.sym} 540 420 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 520 550 0 0 {name=Nfi3 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 540 520 0 1 {name=l29 sig_type=std_logic lab=fi_x}
C {lab_pin.sym} 500 550 0 0 {name=l30 sig_type=std_logic lab=fi_qn}
C {lab_pin.sym} 540 580 0 1 {name=l31 sig_type=std_logic lab=fi_b}
C {lab_pin.sym} 540 550 0 1 {name=l32 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 520 680 0 0 {name=Nfi3r model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 540 650 0 1 {name=l33 sig_type=std_logic lab=fi_b}
C {lab_pin.sym} 500 680 0 0 {name=l34 sig_type=std_logic lab=rstbi}
C {lab_pin.sym} 540 710 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 680 0 1 {name=l36 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 520 810 0 0 {name=Nfi4 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 540 780 0 1 {name=l37 sig_type=std_logic lab=fi_y}
C {lab_pin.sym} 500 810 0 0 {name=l38 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 540 840 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 810 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 520 940 0 0 {name=Nfi5 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 540 910 0 1 {name=l41 sig_type=std_logic lab=fi_y}
C {lab_pin.sym} 500 940 0 0 {name=l42 sig_type=std_logic lab=fi_x}
C {lab_pin.sym} 540 970 0 1 {name=l43 sig_type=std_logic lab=fi_c}
C {lab_pin.sym} 540 940 0 1 {name=l44 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 520 1070 0 0 {name=Nfi6 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 540 1040 0 1 {name=l45 sig_type=std_logic lab=fi_c}
C {lab_pin.sym} 500 1070 0 0 {name=l46 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 540 1100 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1070 0 1 {name=l48 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 780 160 0 0 {name=Nfi7 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 800 130 0 1 {name=l49 sig_type=std_logic lab=fi_qn}
C {lab_pin.sym} 760 160 0 0 {name=l50 sig_type=std_logic lab=fi_y}
C {lab_pin.sym} 800 190 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 160 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 780 290 0 0 {name=Nfi8 model=nmos_lvt nfin=8 l=20n spiceprefix=}
C {lab_pin.sym} 800 260 0 1 {name=l53 sig_type=std_logic lab=fi_qn}
C {lab_pin.sym} 760 290 0 0 {name=l54 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 800 320 0 1 {name=l55 sig_type=std_logic lab=fi_e}
C {lab_pin.sym} 800 290 0 1 {name=l56 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 780 420 0 0 {name=Nfi9 model=nmos_lvt nfin=8 l=20n spiceprefix=}
C {lab_pin.sym} 800 390 0 1 {name=l57 sig_type=std_logic lab=fi_e}
C {lab_pin.sym} 760 420 0 0 {name=l58 sig_type=std_logic lab=fi_y}
C {lab_pin.sym} 800 450 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 420 0 1 {name=l60 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 780 550 0 0 {name=Nfiop model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 800 520 0 1 {name=l61 sig_type=std_logic lab=i4}
C {lab_pin.sym} 760 550 0 0 {name=l62 sig_type=std_logic lab=fi_qn}
C {lab_pin.sym} 800 580 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 550 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 780 680 0 0 {name=Nfion model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 800 650 0 1 {name=l65 sig_type=std_logic lab=i4}
C {lab_pin.sym} 760 680 0 0 {name=l66 sig_type=std_logic lab=fi_qn}
C {lab_pin.sym} 800 710 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 680 0 1 {name=l68 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 780 810 0 0 {name=Nfidp model=pmos_lvt nfin=10 l=20n spiceprefix=}
C {lab_pin.sym} 800 780 0 1 {name=l69 sig_type=std_logic lab=ck4i}
C {lab_pin.sym} 760 810 0 0 {name=l70 sig_type=std_logic lab=fi_qn}
C {lab_pin.sym} 800 840 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 810 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 780 940 0 0 {name=Nfidn model=nmos_lvt nfin=10 l=20n spiceprefix=}
C {lab_pin.sym} 800 910 0 1 {name=l73 sig_type=std_logic lab=ck4i}
C {lab_pin.sym} 760 940 0 0 {name=l74 sig_type=std_logic lab=fi_qn}
C {lab_pin.sym} 800 970 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 940 0 1 {name=l76 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 780 1070 0 0 {name=Nfib1 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 800 1040 0 1 {name=l77 sig_type=std_logic lab=fib_a}
C {lab_pin.sym} 760 1070 0 0 {name=l78 sig_type=std_logic lab=i4}
C {lab_pin.sym} 800 1100 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 1070 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1040 160 0 0 {name=Nfib2 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1060 130 0 1 {name=l81 sig_type=std_logic lab=fib_x}
C {lab_pin.sym} 1020 160 0 0 {name=l82 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1060 190 0 1 {name=l83 sig_type=std_logic lab=fib_a}
C {lab_pin.sym} 1060 160 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1040 290 0 0 {name=Nfib3 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1060 260 0 1 {name=l85 sig_type=std_logic lab=fib_x}
C {lab_pin.sym} 1020 290 0 0 {name=l86 sig_type=std_logic lab=i4}
C {lab_pin.sym} 1060 320 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 290 0 1 {name=l88 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1040 420 0 0 {name=Nfib4 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1060 390 0 1 {name=l89 sig_type=std_logic lab=fib_y}
C {lab_pin.sym} 1020 420 0 0 {name=l90 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1060 450 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 420 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1040 550 0 0 {name=Nfib5 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 1060 520 0 1 {name=l93 sig_type=std_logic lab=fib_y}
C {lab_pin.sym} 1020 550 0 0 {name=l94 sig_type=std_logic lab=fib_x}
C {lab_pin.sym} 1060 580 0 1 {name=l95 sig_type=std_logic lab=fib_c}
C {lab_pin.sym} 1060 550 0 1 {name=l96 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1040 680 0 0 {name=Nfib6 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 1060 650 0 1 {name=l97 sig_type=std_logic lab=fib_c}
C {lab_pin.sym} 1020 680 0 0 {name=l98 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1060 710 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 680 0 1 {name=l100 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1040 810 0 0 {name=Nfib7 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 1060 780 0 1 {name=l101 sig_type=std_logic lab=fib_qn}
C {lab_pin.sym} 1020 810 0 0 {name=l102 sig_type=std_logic lab=fib_y}
C {lab_pin.sym} 1060 840 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 810 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1040 940 0 0 {name=Nfib8 model=nmos_lvt nfin=8 l=20n spiceprefix=}
C {lab_pin.sym} 1060 910 0 1 {name=l105 sig_type=std_logic lab=fib_qn}
C {lab_pin.sym} 1020 940 0 0 {name=l106 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1060 970 0 1 {name=l107 sig_type=std_logic lab=fib_e}
C {lab_pin.sym} 1060 940 0 1 {name=l108 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1040 1070 0 0 {name=Nfib9 model=nmos_lvt nfin=8 l=20n spiceprefix=}
C {lab_pin.sym} 1060 1040 0 1 {name=l109 sig_type=std_logic lab=fib_e}
C {lab_pin.sym} 1020 1070 0 0 {name=l110 sig_type=std_logic lab=fib_y}
C {lab_pin.sym} 1060 1100 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1070 0 1 {name=l112 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1300 160 0 0 {name=Nfibop model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1320 130 0 1 {name=l113 sig_type=std_logic lab=ib4}
C {lab_pin.sym} 1280 160 0 0 {name=l114 sig_type=std_logic lab=fib_qn}
C {lab_pin.sym} 1320 190 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 160 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1300 290 0 0 {name=Nfibon model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1320 260 0 1 {name=l117 sig_type=std_logic lab=ib4}
C {lab_pin.sym} 1280 290 0 0 {name=l118 sig_type=std_logic lab=fib_qn}
C {lab_pin.sym} 1320 320 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 290 0 1 {name=l120 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1300 420 0 0 {name=Nfibdp model=pmos_lvt nfin=10 l=20n spiceprefix=}
C {lab_pin.sym} 1320 390 0 1 {name=l121 sig_type=std_logic lab=ck4ib}
C {lab_pin.sym} 1280 420 0 0 {name=l122 sig_type=std_logic lab=fib_qn}
C {lab_pin.sym} 1320 450 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 420 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1300 550 0 0 {name=Nfibdn model=nmos_lvt nfin=10 l=20n spiceprefix=}
C {lab_pin.sym} 1320 520 0 1 {name=l125 sig_type=std_logic lab=ck4ib}
C {lab_pin.sym} 1280 550 0 0 {name=l126 sig_type=std_logic lab=fib_qn}
C {lab_pin.sym} 1320 580 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 550 0 1 {name=l128 sig_type=std_logic lab=vss}
T {4 GHz quadrature divider} 1700 -260 0 0 0.5 0.5 {}
T {fq and fqb sample i4 and ib4 on ckn rise (ckd fall), so ck4q trails ck4i by exactly half a ckd period} 1700 -220 0 0 0.25 0.25 {}
T {the quadrature phase is fixed by construction and needs no reset of its own} 1700 -202 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 1760 80 0 0 {name=Nfq1 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1780 50 0 1 {name=l129 sig_type=std_logic lab=fq_a}
C {lab_pin.sym} 1740 80 0 0 {name=l130 sig_type=std_logic lab=i4}
C {lab_pin.sym} 1780 110 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 80 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1760 210 0 0 {name=Nfq2 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1780 180 0 1 {name=l133 sig_type=std_logic lab=fq_x}
C {lab_pin.sym} 1740 210 0 0 {name=l134 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1780 240 0 1 {name=l135 sig_type=std_logic lab=fq_a}
C {lab_pin.sym} 1780 210 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1760 340 0 0 {name=Nfq3 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1780 310 0 1 {name=l137 sig_type=std_logic lab=fq_x}
C {lab_pin.sym} 1740 340 0 0 {name=l138 sig_type=std_logic lab=i4}
C {lab_pin.sym} 1780 370 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 340 0 1 {name=l140 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1760 470 0 0 {name=Nfq4 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1780 440 0 1 {name=l141 sig_type=std_logic lab=fq_y}
C {lab_pin.sym} 1740 470 0 0 {name=l142 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1780 500 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 470 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1760 600 0 0 {name=Nfq5 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 1780 570 0 1 {name=l145 sig_type=std_logic lab=fq_y}
C {lab_pin.sym} 1740 600 0 0 {name=l146 sig_type=std_logic lab=fq_x}
C {lab_pin.sym} 1780 630 0 1 {name=l147 sig_type=std_logic lab=fq_c}
C {lab_pin.sym} 1780 600 0 1 {name=l148 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1760 730 0 0 {name=Nfq6 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 1780 700 0 1 {name=l149 sig_type=std_logic lab=fq_c}
C {lab_pin.sym} 1740 730 0 0 {name=l150 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1780 760 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 730 0 1 {name=l152 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1760 860 0 0 {name=Nfq7 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 1780 830 0 1 {name=l153 sig_type=std_logic lab=fq_qn}
C {lab_pin.sym} 1740 860 0 0 {name=l154 sig_type=std_logic lab=fq_y}
C {lab_pin.sym} 1780 890 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 860 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1760 990 0 0 {name=Nfq8 model=nmos_lvt nfin=8 l=20n spiceprefix=}
C {lab_pin.sym} 1780 960 0 1 {name=l157 sig_type=std_logic lab=fq_qn}
C {lab_pin.sym} 1740 990 0 0 {name=l158 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1780 1020 0 1 {name=l159 sig_type=std_logic lab=fq_e}
C {lab_pin.sym} 1780 990 0 1 {name=l160 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 2020 80 0 0 {name=Nfq9 model=nmos_lvt nfin=8 l=20n spiceprefix=}
C {lab_pin.sym} 2040 50 0 1 {name=l161 sig_type=std_logic lab=fq_e}
C {lab_pin.sym} 2000 80 0 0 {name=l162 sig_type=std_logic lab=fq_y}
C {lab_pin.sym} 2040 110 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 80 0 1 {name=l164 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2020 210 0 0 {name=Nfqop model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2040 180 0 1 {name=l165 sig_type=std_logic lab=q4}
C {lab_pin.sym} 2000 210 0 0 {name=l166 sig_type=std_logic lab=fq_qn}
C {lab_pin.sym} 2040 240 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 210 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2020 340 0 0 {name=Nfqon model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2040 310 0 1 {name=l169 sig_type=std_logic lab=q4}
C {lab_pin.sym} 2000 340 0 0 {name=l170 sig_type=std_logic lab=fq_qn}
C {lab_pin.sym} 2040 370 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 340 0 1 {name=l172 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2020 470 0 0 {name=Nfqdp model=pmos_lvt nfin=10 l=20n spiceprefix=}
C {lab_pin.sym} 2040 440 0 1 {name=l173 sig_type=std_logic lab=ck4q}
C {lab_pin.sym} 2000 470 0 0 {name=l174 sig_type=std_logic lab=fq_qn}
C {lab_pin.sym} 2040 500 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 470 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2020 600 0 0 {name=Nfqdn model=nmos_lvt nfin=10 l=20n spiceprefix=}
C {lab_pin.sym} 2040 570 0 1 {name=l177 sig_type=std_logic lab=ck4q}
C {lab_pin.sym} 2000 600 0 0 {name=l178 sig_type=std_logic lab=fq_qn}
C {lab_pin.sym} 2040 630 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 600 0 1 {name=l180 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2020 730 0 0 {name=Nfqb1 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2040 700 0 1 {name=l181 sig_type=std_logic lab=fqb_a}
C {lab_pin.sym} 2000 730 0 0 {name=l182 sig_type=std_logic lab=ib4}
C {lab_pin.sym} 2040 760 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 730 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 2020 860 0 0 {name=Nfqb2 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2040 830 0 1 {name=l185 sig_type=std_logic lab=fqb_x}
C {lab_pin.sym} 2000 860 0 0 {name=l186 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2040 890 0 1 {name=l187 sig_type=std_logic lab=fqb_a}
C {lab_pin.sym} 2040 860 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2020 990 0 0 {name=Nfqb3 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2040 960 0 1 {name=l189 sig_type=std_logic lab=fqb_x}
C {lab_pin.sym} 2000 990 0 0 {name=l190 sig_type=std_logic lab=ib4}
C {lab_pin.sym} 2040 1020 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 990 0 1 {name=l192 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2280 80 0 0 {name=Nfqb4 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2300 50 0 1 {name=l193 sig_type=std_logic lab=fqb_y}
C {lab_pin.sym} 2260 80 0 0 {name=l194 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2300 110 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 80 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2280 210 0 0 {name=Nfqb5 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 2300 180 0 1 {name=l197 sig_type=std_logic lab=fqb_y}
C {lab_pin.sym} 2260 210 0 0 {name=l198 sig_type=std_logic lab=fqb_x}
C {lab_pin.sym} 2300 240 0 1 {name=l199 sig_type=std_logic lab=fqb_c}
C {lab_pin.sym} 2300 210 0 1 {name=l200 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 2280 340 0 0 {name=Nfqb6 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 2300 310 0 1 {name=l201 sig_type=std_logic lab=fqb_c}
C {lab_pin.sym} 2260 340 0 0 {name=l202 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2300 370 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 340 0 1 {name=l204 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2280 470 0 0 {name=Nfqb7 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 2300 440 0 1 {name=l205 sig_type=std_logic lab=fqb_qn}
C {lab_pin.sym} 2260 470 0 0 {name=l206 sig_type=std_logic lab=fqb_y}
C {lab_pin.sym} 2300 500 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 470 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2280 600 0 0 {name=Nfqb8 model=nmos_lvt nfin=8 l=20n spiceprefix=}
C {lab_pin.sym} 2300 570 0 1 {name=l209 sig_type=std_logic lab=fqb_qn}
C {lab_pin.sym} 2260 600 0 0 {name=l210 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2300 630 0 1 {name=l211 sig_type=std_logic lab=fqb_e}
C {lab_pin.sym} 2300 600 0 1 {name=l212 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 2280 730 0 0 {name=Nfqb9 model=nmos_lvt nfin=8 l=20n spiceprefix=}
C {lab_pin.sym} 2300 700 0 1 {name=l213 sig_type=std_logic lab=fqb_e}
C {lab_pin.sym} 2260 730 0 0 {name=l214 sig_type=std_logic lab=fqb_y}
C {lab_pin.sym} 2300 760 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 730 0 1 {name=l216 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2280 860 0 0 {name=Nfqbop model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2300 830 0 1 {name=l217 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 2260 860 0 0 {name=l218 sig_type=std_logic lab=fqb_qn}
C {lab_pin.sym} 2300 890 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 860 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2280 990 0 0 {name=Nfqbon model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2300 960 0 1 {name=l221 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 2260 990 0 0 {name=l222 sig_type=std_logic lab=fqb_qn}
C {lab_pin.sym} 2300 1020 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 990 0 1 {name=l224 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2540 80 0 0 {name=Nfqbdp model=pmos_lvt nfin=10 l=20n spiceprefix=}
C {lab_pin.sym} 2560 50 0 1 {name=l225 sig_type=std_logic lab=ck4qb}
C {lab_pin.sym} 2520 80 0 0 {name=l226 sig_type=std_logic lab=fqb_qn}
C {lab_pin.sym} 2560 110 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2560 80 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2540 210 0 0 {name=Nfqbdn model=nmos_lvt nfin=10 l=20n spiceprefix=}
C {lab_pin.sym} 2560 180 0 1 {name=l229 sig_type=std_logic lab=ck4qb}
C {lab_pin.sym} 2520 210 0 0 {name=l230 sig_type=std_logic lab=fqb_qn}
C {lab_pin.sym} 2560 240 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2560 210 0 1 {name=l232 sig_type=std_logic lab=vss}
T {2 GHz divider} 2940 -260 0 0 0.5 0.5 {}
T {f2 toggles on every ck4q rise and f2b copies it} 2940 -220 0 0 0.25 0.25 {}
T {during reset ck4q stays low, the stage-3 node floats and the 1-fin force devices set ck2 high, ck2b low} 2940 -202 0 0 0.25 0.25 {}
T {the first ck4q rise after reset therefore makes ck2 fall, so the 2 GHz phase is fixed} 2940 -184 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 3000 120 0 0 {name=Nf21 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3020 90 0 1 {name=l233 sig_type=std_logic lab=f2_a}
C {lab_pin.sym} 2980 120 0 0 {name=l234 sig_type=std_logic lab=f2_qn}
C {lab_pin.sym} 3020 150 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 120 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 3000 250 0 0 {name=Nf22 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3020 220 0 1 {name=l237 sig_type=std_logic lab=f2_x}
C {lab_pin.sym} 2980 250 0 0 {name=l238 sig_type=std_logic lab=ck4q}
C {lab_pin.sym} 3020 280 0 1 {name=l239 sig_type=std_logic lab=f2_a}
C {lab_pin.sym} 3020 250 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3000 380 0 0 {name=Nf23 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3020 350 0 1 {name=l241 sig_type=std_logic lab=f2_x}
C {lab_pin.sym} 2980 380 0 0 {name=l242 sig_type=std_logic lab=f2_qn}
C {lab_pin.sym} 3020 410 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 380 0 1 {name=l244 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 3000 510 0 0 {name=Nf24 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3020 480 0 1 {name=l245 sig_type=std_logic lab=f2_y}
C {lab_pin.sym} 2980 510 0 0 {name=l246 sig_type=std_logic lab=ck4q}
C {lab_pin.sym} 3020 540 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 510 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3000 640 0 0 {name=Nf25 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 3020 610 0 1 {name=l249 sig_type=std_logic lab=f2_y}
C {lab_pin.sym} 2980 640 0 0 {name=l250 sig_type=std_logic lab=f2_x}
C {lab_pin.sym} 3020 670 0 1 {name=l251 sig_type=std_logic lab=f2_c}
C {lab_pin.sym} 3020 640 0 1 {name=l252 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 3000 770 0 0 {name=Nf26 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 3020 740 0 1 {name=l253 sig_type=std_logic lab=f2_c}
C {lab_pin.sym} 2980 770 0 0 {name=l254 sig_type=std_logic lab=ck4q}
C {lab_pin.sym} 3020 800 0 1 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 770 0 1 {name=l256 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 3000 900 0 0 {name=Nf27 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 3020 870 0 1 {name=l257 sig_type=std_logic lab=f2_qn}
C {lab_pin.sym} 2980 900 0 0 {name=l258 sig_type=std_logic lab=f2_y}
C {lab_pin.sym} 3020 930 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 900 0 1 {name=l260 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3000 1030 0 0 {name=Nf28 model=nmos_lvt nfin=8 l=20n spiceprefix=}
C {lab_pin.sym} 3020 1000 0 1 {name=l261 sig_type=std_logic lab=f2_qn}
C {lab_pin.sym} 2980 1030 0 0 {name=l262 sig_type=std_logic lab=ck4q}
C {lab_pin.sym} 3020 1060 0 1 {name=l263 sig_type=std_logic lab=f2_e}
C {lab_pin.sym} 3020 1030 0 1 {name=l264 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 3260 120 0 0 {name=Nf29 model=nmos_lvt nfin=8 l=20n spiceprefix=}
C {lab_pin.sym} 3280 90 0 1 {name=l265 sig_type=std_logic lab=f2_e}
C {lab_pin.sym} 3240 120 0 0 {name=l266 sig_type=std_logic lab=f2_y}
C {lab_pin.sym} 3280 150 0 1 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3280 120 0 1 {name=l268 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 3260 250 0 0 {name=Nf2r model=nmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 3280 220 0 1 {name=l269 sig_type=std_logic lab=f2_qn}
C {lab_pin.sym} 3240 250 0 0 {name=l270 sig_type=std_logic lab=rst}
C {lab_pin.sym} 3280 280 0 1 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3280 250 0 1 {name=l272 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 3260 380 0 0 {name=Nf2op model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3280 350 0 1 {name=l273 sig_type=std_logic lab=c2}
C {lab_pin.sym} 3240 380 0 0 {name=l274 sig_type=std_logic lab=f2_qn}
C {lab_pin.sym} 3280 410 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3280 380 0 1 {name=l276 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3260 510 0 0 {name=Nf2on model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3280 480 0 1 {name=l277 sig_type=std_logic lab=c2}
C {lab_pin.sym} 3240 510 0 0 {name=l278 sig_type=std_logic lab=f2_qn}
C {lab_pin.sym} 3280 540 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3280 510 0 1 {name=l280 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 3260 640 0 0 {name=Nf2dp model=pmos_lvt nfin=16 l=20n spiceprefix=}
C {lab_pin.sym} 3280 610 0 1 {name=l281 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 3240 640 0 0 {name=l282 sig_type=std_logic lab=f2_qn}
C {lab_pin.sym} 3280 670 0 1 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3280 640 0 1 {name=l284 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3260 770 0 0 {name=Nf2dn model=nmos_lvt nfin=16 l=20n spiceprefix=}
C {lab_pin.sym} 3280 740 0 1 {name=l285 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 3240 770 0 0 {name=l286 sig_type=std_logic lab=f2_qn}
C {lab_pin.sym} 3280 800 0 1 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3280 770 0 1 {name=l288 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 3260 900 0 0 {name=Nf2b1 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3280 870 0 1 {name=l289 sig_type=std_logic lab=f2b_a}
C {lab_pin.sym} 3240 900 0 0 {name=l290 sig_type=std_logic lab=c2}
C {lab_pin.sym} 3280 930 0 1 {name=l291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3280 900 0 1 {name=l292 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 3260 1030 0 0 {name=Nf2b2 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3280 1000 0 1 {name=l293 sig_type=std_logic lab=f2b_x}
C {lab_pin.sym} 3240 1030 0 0 {name=l294 sig_type=std_logic lab=ck4q}
C {lab_pin.sym} 3280 1060 0 1 {name=l295 sig_type=std_logic lab=f2b_a}
C {lab_pin.sym} 3280 1030 0 1 {name=l296 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3520 120 0 0 {name=Nf2b3 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3540 90 0 1 {name=l297 sig_type=std_logic lab=f2b_x}
C {lab_pin.sym} 3500 120 0 0 {name=l298 sig_type=std_logic lab=c2}
C {lab_pin.sym} 3540 150 0 1 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3540 120 0 1 {name=l300 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 3520 250 0 0 {name=Nf2b4 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3540 220 0 1 {name=l301 sig_type=std_logic lab=f2b_y}
C {lab_pin.sym} 3500 250 0 0 {name=l302 sig_type=std_logic lab=ck4q}
C {lab_pin.sym} 3540 280 0 1 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3540 250 0 1 {name=l304 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3520 380 0 0 {name=Nf2b5 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 3540 350 0 1 {name=l305 sig_type=std_logic lab=f2b_y}
C {lab_pin.sym} 3500 380 0 0 {name=l306 sig_type=std_logic lab=f2b_x}
C {lab_pin.sym} 3540 410 0 1 {name=l307 sig_type=std_logic lab=f2b_c}
C {lab_pin.sym} 3540 380 0 1 {name=l308 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 3520 510 0 0 {name=Nf2b6 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 3540 480 0 1 {name=l309 sig_type=std_logic lab=f2b_c}
C {lab_pin.sym} 3500 510 0 0 {name=l310 sig_type=std_logic lab=ck4q}
C {lab_pin.sym} 3540 540 0 1 {name=l311 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3540 510 0 1 {name=l312 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 3520 640 0 0 {name=Nf2b7 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 3540 610 0 1 {name=l313 sig_type=std_logic lab=f2b_qn}
C {lab_pin.sym} 3500 640 0 0 {name=l314 sig_type=std_logic lab=f2b_y}
C {lab_pin.sym} 3540 670 0 1 {name=l315 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3540 640 0 1 {name=l316 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3520 770 0 0 {name=Nf2b8 model=nmos_lvt nfin=8 l=20n spiceprefix=}
C {lab_pin.sym} 3540 740 0 1 {name=l317 sig_type=std_logic lab=f2b_qn}
C {lab_pin.sym} 3500 770 0 0 {name=l318 sig_type=std_logic lab=ck4q}
C {lab_pin.sym} 3540 800 0 1 {name=l319 sig_type=std_logic lab=f2b_e}
C {lab_pin.sym} 3540 770 0 1 {name=l320 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 3520 900 0 0 {name=Nf2b9 model=nmos_lvt nfin=8 l=20n spiceprefix=}
C {lab_pin.sym} 3540 870 0 1 {name=l321 sig_type=std_logic lab=f2b_e}
C {lab_pin.sym} 3500 900 0 0 {name=l322 sig_type=std_logic lab=f2b_y}
C {lab_pin.sym} 3540 930 0 1 {name=l323 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3540 900 0 1 {name=l324 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 3520 1030 0 0 {name=Nf2br model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 3540 1000 0 1 {name=l325 sig_type=std_logic lab=f2b_qn}
C {lab_pin.sym} 3500 1030 0 0 {name=l326 sig_type=std_logic lab=rstbi}
C {lab_pin.sym} 3540 1060 0 1 {name=l327 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3540 1030 0 1 {name=l328 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 3780 120 0 0 {name=Nf2bop model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3800 90 0 1 {name=l329 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 3760 120 0 0 {name=l330 sig_type=std_logic lab=f2b_qn}
C {lab_pin.sym} 3800 150 0 1 {name=l331 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3800 120 0 1 {name=l332 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3780 250 0 0 {name=Nf2bon model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3800 220 0 1 {name=l333 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 3760 250 0 0 {name=l334 sig_type=std_logic lab=f2b_qn}
C {lab_pin.sym} 3800 280 0 1 {name=l335 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3800 250 0 1 {name=l336 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 3780 380 0 0 {name=Nf2bdp model=pmos_lvt nfin=16 l=20n spiceprefix=}
C {lab_pin.sym} 3800 350 0 1 {name=l337 sig_type=std_logic lab=ck2b}
C {lab_pin.sym} 3760 380 0 0 {name=l338 sig_type=std_logic lab=f2b_qn}
C {lab_pin.sym} 3800 410 0 1 {name=l339 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3800 380 0 1 {name=l340 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3780 510 0 0 {name=Nf2bdn model=nmos_lvt nfin=16 l=20n spiceprefix=}
C {lab_pin.sym} 3800 480 0 1 {name=l341 sig_type=std_logic lab=ck2b}
C {lab_pin.sym} 3760 510 0 0 {name=l342 sig_type=std_logic lab=f2b_qn}
C {lab_pin.sym} 3800 540 0 1 {name=l343 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3800 510 0 1 {name=l344 sig_type=std_logic lab=vss}
T {matching loads} 4180 -260 0 0 0.5 0.5 {}
T {gate-only copies of a stage-1 input, so every flop sees the load of fi and every output net the load of i4} 4180 -220 0 0 0.25 0.25 {}
T {this keeps the four 4 GHz phases and the two 2 GHz phases within a picosecond of each other} 4180 -202 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 4240 80 0 0 {name=Nmfib_qn0p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4260 50 0 1 {name=l345 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4220 80 0 0 {name=l346 sig_type=std_logic lab=fib_qn}
C {lab_pin.sym} 4260 110 0 1 {name=l347 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4260 80 0 1 {name=l348 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 4240 210 0 0 {name=Nmfib_qn0n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4260 180 0 1 {name=l349 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 210 0 0 {name=l350 sig_type=std_logic lab=fib_qn}
C {lab_pin.sym} 4260 240 0 1 {name=l351 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4260 210 0 1 {name=l352 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 4240 340 0 0 {name=Nmfq_qn0p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4260 310 0 1 {name=l353 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4220 340 0 0 {name=l354 sig_type=std_logic lab=fq_qn}
C {lab_pin.sym} 4260 370 0 1 {name=l355 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4260 340 0 1 {name=l356 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 4240 470 0 0 {name=Nmfq_qn0n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4260 440 0 1 {name=l357 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 470 0 0 {name=l358 sig_type=std_logic lab=fq_qn}
C {lab_pin.sym} 4260 500 0 1 {name=l359 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4260 470 0 1 {name=l360 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 4240 600 0 0 {name=Nmfqb_qn0p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4260 570 0 1 {name=l361 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4220 600 0 0 {name=l362 sig_type=std_logic lab=fqb_qn}
C {lab_pin.sym} 4260 630 0 1 {name=l363 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4260 600 0 1 {name=l364 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 4240 730 0 0 {name=Nmfqb_qn0n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4260 700 0 1 {name=l365 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 730 0 0 {name=l366 sig_type=std_logic lab=fqb_qn}
C {lab_pin.sym} 4260 760 0 1 {name=l367 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4260 730 0 1 {name=l368 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 4240 860 0 0 {name=Nmib40p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4260 830 0 1 {name=l369 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4220 860 0 0 {name=l370 sig_type=std_logic lab=ib4}
C {lab_pin.sym} 4260 890 0 1 {name=l371 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4260 860 0 1 {name=l372 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 4240 990 0 0 {name=Nmib40n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4260 960 0 1 {name=l373 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 990 0 0 {name=l374 sig_type=std_logic lab=ib4}
C {lab_pin.sym} 4260 1020 0 1 {name=l375 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4260 990 0 1 {name=l376 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 4500 80 0 0 {name=Nmq40p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4520 50 0 1 {name=l377 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4480 80 0 0 {name=l378 sig_type=std_logic lab=q4}
C {lab_pin.sym} 4520 110 0 1 {name=l379 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4520 80 0 1 {name=l380 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 4500 210 0 0 {name=Nmq40n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4520 180 0 1 {name=l381 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4480 210 0 0 {name=l382 sig_type=std_logic lab=q4}
C {lab_pin.sym} 4520 240 0 1 {name=l383 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 210 0 1 {name=l384 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 4500 340 0 0 {name=Nmq41p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4520 310 0 1 {name=l385 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4480 340 0 0 {name=l386 sig_type=std_logic lab=q4}
C {lab_pin.sym} 4520 370 0 1 {name=l387 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4520 340 0 1 {name=l388 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 4500 470 0 0 {name=Nmq41n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4520 440 0 1 {name=l389 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4480 470 0 0 {name=l390 sig_type=std_logic lab=q4}
C {lab_pin.sym} 4520 500 0 1 {name=l391 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 470 0 1 {name=l392 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 4500 600 0 0 {name=Nmqb40p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4520 570 0 1 {name=l393 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4480 600 0 0 {name=l394 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 4520 630 0 1 {name=l395 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4520 600 0 1 {name=l396 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 4500 730 0 0 {name=Nmqb40n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4520 700 0 1 {name=l397 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4480 730 0 0 {name=l398 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 4520 760 0 1 {name=l399 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 730 0 1 {name=l400 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 4500 860 0 0 {name=Nmqb41p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4520 830 0 1 {name=l401 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4480 860 0 0 {name=l402 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 4520 890 0 1 {name=l403 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4520 860 0 1 {name=l404 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 4500 990 0 0 {name=Nmqb41n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4520 960 0 1 {name=l405 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4480 990 0 0 {name=l406 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 4520 1020 0 1 {name=l407 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 990 0 1 {name=l408 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 4760 80 0 0 {name=Nmf2b_qn0p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4780 50 0 1 {name=l409 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4740 80 0 0 {name=l410 sig_type=std_logic lab=f2b_qn}
C {lab_pin.sym} 4780 110 0 1 {name=l411 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4780 80 0 1 {name=l412 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 4760 210 0 0 {name=Nmf2b_qn0n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4780 180 0 1 {name=l413 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4740 210 0 0 {name=l414 sig_type=std_logic lab=f2b_qn}
C {lab_pin.sym} 4780 240 0 1 {name=l415 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4780 210 0 1 {name=l416 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 4760 340 0 0 {name=Nmc2b0p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4780 310 0 1 {name=l417 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4740 340 0 0 {name=l418 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 4780 370 0 1 {name=l419 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4780 340 0 1 {name=l420 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 4760 470 0 0 {name=Nmc2b0n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4780 440 0 1 {name=l421 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4740 470 0 0 {name=l422 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 4780 500 0 1 {name=l423 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4780 470 0 1 {name=l424 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 4760 600 0 0 {name=Nmck4qb0p model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 4780 570 0 1 {name=l425 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4740 600 0 0 {name=l426 sig_type=std_logic lab=ck4qb}
C {lab_pin.sym} 4780 630 0 1 {name=l427 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4780 600 0 1 {name=l428 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 4760 730 0 0 {name=Nmck4qb0n model=nmos_lvt nfin=12 l=20n spiceprefix=}
C {lab_pin.sym} 4780 700 0 1 {name=l429 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4740 730 0 0 {name=l430 sig_type=std_logic lab=ck4qb}
C {lab_pin.sym} 4780 760 0 1 {name=l431 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4780 730 0 1 {name=l432 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 4760 860 0 0 {name=Nmck4qb1p model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 4780 830 0 1 {name=l433 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4740 860 0 0 {name=l434 sig_type=std_logic lab=ck4qb}
C {lab_pin.sym} 4780 890 0 1 {name=l435 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4780 860 0 1 {name=l436 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 4760 990 0 0 {name=Nmck4qb1n model=nmos_lvt nfin=12 l=20n spiceprefix=}
C {lab_pin.sym} 4780 960 0 1 {name=l437 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4740 990 0 0 {name=l438 sig_type=std_logic lab=ck4qb}
C {lab_pin.sym} 4780 1020 0 1 {name=l439 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4780 990 0 1 {name=l440 sig_type=std_logic lab=vss}
