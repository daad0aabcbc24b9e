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
T {1 fin: rstb is a static level and only its edge needs squaring} 0 -220 0 0 0.25 0.25 {}
T {rst forces the 2 GHz stage, rstbi the 4 GHz stage and the 2 GHz complement} 0 -202 0 0 0.25 0.25 {}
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
T {ck4i and ck4ib} 607 -260 0 0 0.5 0.5 {}
T {every flop is a TSPC flop (p-latch, precharged stage, n-latch) with an output inverter, and fins are listed as stage 1 p/n, stage 2 p/n, stage 3 p/n, inverter p/n} 607 -220 0 0 0.25 0.25 {}
T {fi takes d from its own stage-3 node, so it toggles on every ckp rise and has no stuck state} 607 -202 0 0 0.25 0.25 {}
T {its nand stage 1 holds it at 0 while rstbi is low (ck4i and ck4ib both low in reset)} 607 -184 0 0 0.25 0.25 {}
T {fib samples i4 on the same edge, so ck4ib is the complement of ck4i with the same delay} 607 -166 0 0 0.25 0.25 {}
T {fins 2/2/2/4/4/12/2/2: the 4/12 stage-3 pull-up/pull-down makes the rising output edge that clocks the demux; 12 fins rather than 8, with the 14-fin pin inverters, take 1.7 ps off td at ff_cold, so the edge slicers' captures keep 10 ps of late margin at the clamp's end (lane bench)} 607 -148 0 0 0.25 0.25 {}
T {one 14-fin inverter from the stage-3 node to the pin: td 7.5 to 8.9 ps at ff_cold and 11.0 to 12.7 ps at ss_cold over the lane's edges (lane bench on a patched copy of commit 1ccad62)} 607 -130 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 667 240 0 0 {name=Nfi1 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 687 210 0 1 {name=l17 sig_type=std_logic lab=fi_a}
C {lab_pin.sym} 647 240 0 0 {name=l18 sig_type=std_logic lab=fi_qn}
C {lab_pin.sym} 687 270 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 687 240 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 667 370 0 0 {name=Nfi1r model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 687 340 0 1 {name=l21 sig_type=std_logic lab=fi_a}
C {lab_pin.sym} 647 370 0 0 {name=l22 sig_type=std_logic lab=rstbi}
C {lab_pin.sym} 687 400 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 687 370 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 667 500 0 0 {name=Nfi2 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 687 470 0 1 {name=l25 sig_type=std_logic lab=fi_x}
C {lab_pin.sym} 647 500 0 0 {name=l26 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 687 530 0 1 {name=l27 sig_type=std_logic lab=fi_a}
C {lab_pin.sym} 687 500 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 667 630 0 0 {name=Nfi3 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 687 600 0 1 {name=l29 sig_type=std_logic lab=fi_x}
C {lab_pin.sym} 647 630 0 0 {name=l30 sig_type=std_logic lab=fi_qn}
C {lab_pin.sym} 687 660 0 1 {name=l31 sig_type=std_logic lab=fi_b}
C {lab_pin.sym} 687 630 0 1 {name=l32 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 667 760 0 0 {name=Nfi3r model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 687 730 0 1 {name=l33 sig_type=std_logic lab=fi_b}
C {lab_pin.sym} 647 760 0 0 {name=l34 sig_type=std_logic lab=rstbi}
C {lab_pin.sym} 687 790 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 687 760 0 1 {name=l36 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 667 890 0 0 {name=Nfi4 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 687 860 0 1 {name=l37 sig_type=std_logic lab=fi_y}
C {lab_pin.sym} 647 890 0 0 {name=l38 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 687 920 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 687 890 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 667 1020 0 0 {name=Nfi5 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 687 990 0 1 {name=l41 sig_type=std_logic lab=fi_y}
C {lab_pin.sym} 647 1020 0 0 {name=l42 sig_type=std_logic lab=fi_x}
C {lab_pin.sym} 687 1050 0 1 {name=l43 sig_type=std_logic lab=fi_c}
C {lab_pin.sym} 687 1020 0 1 {name=l44 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 667 1150 0 0 {name=Nfi6 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 687 1120 0 1 {name=l45 sig_type=std_logic lab=fi_c}
C {lab_pin.sym} 647 1150 0 0 {name=l46 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 687 1180 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 687 1150 0 1 {name=l48 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 927 240 0 0 {name=Nfi7 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 947 210 0 1 {name=l49 sig_type=std_logic lab=fi_qn}
C {lab_pin.sym} 907 240 0 0 {name=l50 sig_type=std_logic lab=fi_y}
C {lab_pin.sym} 947 270 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 947 240 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 927 370 0 0 {name=Nfi8 model=nmos_lvt nfin=12 l=20n spiceprefix=}
C {lab_pin.sym} 947 340 0 1 {name=l53 sig_type=std_logic lab=fi_qn}
C {lab_pin.sym} 907 370 0 0 {name=l54 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 947 400 0 1 {name=l55 sig_type=std_logic lab=fi_e}
C {lab_pin.sym} 947 370 0 1 {name=l56 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 927 500 0 0 {name=Nfi9 model=nmos_lvt nfin=12 l=20n spiceprefix=}
C {lab_pin.sym} 947 470 0 1 {name=l57 sig_type=std_logic lab=fi_e}
C {lab_pin.sym} 907 500 0 0 {name=l58 sig_type=std_logic lab=fi_y}
C {lab_pin.sym} 947 530 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 947 500 0 1 {name=l60 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 927 630 0 0 {name=Nfiop model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 947 600 0 1 {name=l61 sig_type=std_logic lab=i4}
C {lab_pin.sym} 907 630 0 0 {name=l62 sig_type=std_logic lab=fi_qn}
C {lab_pin.sym} 947 660 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 947 630 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 927 760 0 0 {name=Nfion model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 947 730 0 1 {name=l65 sig_type=std_logic lab=i4}
C {lab_pin.sym} 907 760 0 0 {name=l66 sig_type=std_logic lab=fi_qn}
C {lab_pin.sym} 947 790 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 947 760 0 1 {name=l68 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 927 890 0 0 {name=Nfidp model=pmos_lvt nfin=14 l=20n spiceprefix=}
C {lab_pin.sym} 947 860 0 1 {name=l69 sig_type=std_logic lab=ck4i}
C {lab_pin.sym} 907 890 0 0 {name=l70 sig_type=std_logic lab=fi_qn}
C {lab_pin.sym} 947 920 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 947 890 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 927 1020 0 0 {name=Nfidn model=nmos_lvt nfin=14 l=20n spiceprefix=}
C {lab_pin.sym} 947 990 0 1 {name=l73 sig_type=std_logic lab=ck4i}
C {lab_pin.sym} 907 1020 0 0 {name=l74 sig_type=std_logic lab=fi_qn}
C {lab_pin.sym} 947 1050 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 947 1020 0 1 {name=l76 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 927 1150 0 0 {name=Nfib1 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 947 1120 0 1 {name=l77 sig_type=std_logic lab=fib_a}
C {lab_pin.sym} 907 1150 0 0 {name=l78 sig_type=std_logic lab=i4}
C {lab_pin.sym} 947 1180 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 947 1150 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1187 240 0 0 {name=Nfib2 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1207 210 0 1 {name=l81 sig_type=std_logic lab=fib_x}
C {lab_pin.sym} 1167 240 0 0 {name=l82 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1207 270 0 1 {name=l83 sig_type=std_logic lab=fib_a}
C {lab_pin.sym} 1207 240 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1187 370 0 0 {name=Nfib3 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1207 340 0 1 {name=l85 sig_type=std_logic lab=fib_x}
C {lab_pin.sym} 1167 370 0 0 {name=l86 sig_type=std_logic lab=i4}
C {lab_pin.sym} 1207 400 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1207 370 0 1 {name=l88 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1187 500 0 0 {name=Nfib4 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1207 470 0 1 {name=l89 sig_type=std_logic lab=fib_y}
C {lab_pin.sym} 1167 500 0 0 {name=l90 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1207 530 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1207 500 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1187 630 0 0 {name=Nfib5 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 1207 600 0 1 {name=l93 sig_type=std_logic lab=fib_y}
C {lab_pin.sym} 1167 630 0 0 {name=l94 sig_type=std_logic lab=fib_x}
C {lab_pin.sym} 1207 660 0 1 {name=l95 sig_type=std_logic lab=fib_c}
C {lab_pin.sym} 1207 630 0 1 {name=l96 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1187 760 0 0 {name=Nfib6 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 1207 730 0 1 {name=l97 sig_type=std_logic lab=fib_c}
C {lab_pin.sym} 1167 760 0 0 {name=l98 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1207 790 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1207 760 0 1 {name=l100 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1187 890 0 0 {name=Nfib7 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 1207 860 0 1 {name=l101 sig_type=std_logic lab=fib_qn}
C {lab_pin.sym} 1167 890 0 0 {name=l102 sig_type=std_logic lab=fib_y}
C {lab_pin.sym} 1207 920 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1207 890 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1187 1020 0 0 {name=Nfib8 model=nmos_lvt nfin=12 l=20n spiceprefix=}
C {lab_pin.sym} 1207 990 0 1 {name=l105 sig_type=std_logic lab=fib_qn}
C {lab_pin.sym} 1167 1020 0 0 {name=l106 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1207 1050 0 1 {name=l107 sig_type=std_logic lab=fib_e}
C {lab_pin.sym} 1207 1020 0 1 {name=l108 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1187 1150 0 0 {name=Nfib9 model=nmos_lvt nfin=12 l=20n spiceprefix=}
C {lab_pin.sym} 1207 1120 0 1 {name=l109 sig_type=std_logic lab=fib_e}
C {lab_pin.sym} 1167 1150 0 0 {name=l110 sig_type=std_logic lab=fib_y}
C {lab_pin.sym} 1207 1180 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1207 1150 0 1 {name=l112 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1447 240 0 0 {name=Nfibop model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1467 210 0 1 {name=l113 sig_type=std_logic lab=ib4}
C {lab_pin.sym} 1427 240 0 0 {name=l114 sig_type=std_logic lab=fib_qn}
C {lab_pin.sym} 1467 270 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1467 240 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1447 370 0 0 {name=Nfibon model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1467 340 0 1 {name=l117 sig_type=std_logic lab=ib4}
C {lab_pin.sym} 1427 370 0 0 {name=l118 sig_type=std_logic lab=fib_qn}
C {lab_pin.sym} 1467 400 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1467 370 0 1 {name=l120 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1447 500 0 0 {name=Nfibdp model=pmos_lvt nfin=14 l=20n spiceprefix=}
C {lab_pin.sym} 1467 470 0 1 {name=l121 sig_type=std_logic lab=ck4ib}
C {lab_pin.sym} 1427 500 0 0 {name=l122 sig_type=std_logic lab=fib_qn}
C {lab_pin.sym} 1467 530 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1467 500 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1447 630 0 0 {name=Nfibdn model=nmos_lvt nfin=14 l=20n spiceprefix=}
C {lab_pin.sym} 1467 600 0 1 {name=l125 sig_type=std_logic lab=ck4ib}
C {lab_pin.sym} 1427 630 0 0 {name=l126 sig_type=std_logic lab=fib_qn}
C {lab_pin.sym} 1467 660 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1467 630 0 1 {name=l128 sig_type=std_logic lab=vss}
T {ck4q and ck4qb} 1847 -260 0 0 0.5 0.5 {}
T {fq and fqb sample i4 and ib4 on ckn rise (ckd fall)} 1847 -220 0 0 0.25 0.25 {}
T {ck4q therefore trails ck4i by half a ckd period after any reset, with no 180 degree choice} 1847 -202 0 0 0.25 0.25 {}
T {same fins and pin inverters as fi and fib} 1847 -184 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 1907 120 0 0 {name=Nfq1 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1927 90 0 1 {name=l129 sig_type=std_logic lab=fq_a}
C {lab_pin.sym} 1887 120 0 0 {name=l130 sig_type=std_logic lab=i4}
C {lab_pin.sym} 1927 150 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1927 120 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1907 250 0 0 {name=Nfq2 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1927 220 0 1 {name=l133 sig_type=std_logic lab=fq_x}
C {lab_pin.sym} 1887 250 0 0 {name=l134 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1927 280 0 1 {name=l135 sig_type=std_logic lab=fq_a}
C {lab_pin.sym} 1927 250 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1907 380 0 0 {name=Nfq3 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1927 350 0 1 {name=l137 sig_type=std_logic lab=fq_x}
C {lab_pin.sym} 1887 380 0 0 {name=l138 sig_type=std_logic lab=i4}
C {lab_pin.sym} 1927 410 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1927 380 0 1 {name=l140 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1907 510 0 0 {name=Nfq4 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1927 480 0 1 {name=l141 sig_type=std_logic lab=fq_y}
C {lab_pin.sym} 1887 510 0 0 {name=l142 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1927 540 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1927 510 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1907 640 0 0 {name=Nfq5 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 1927 610 0 1 {name=l145 sig_type=std_logic lab=fq_y}
C {lab_pin.sym} 1887 640 0 0 {name=l146 sig_type=std_logic lab=fq_x}
C {lab_pin.sym} 1927 670 0 1 {name=l147 sig_type=std_logic lab=fq_c}
C {lab_pin.sym} 1927 640 0 1 {name=l148 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1907 770 0 0 {name=Nfq6 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 1927 740 0 1 {name=l149 sig_type=std_logic lab=fq_c}
C {lab_pin.sym} 1887 770 0 0 {name=l150 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1927 800 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1927 770 0 1 {name=l152 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1907 900 0 0 {name=Nfq7 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 1927 870 0 1 {name=l153 sig_type=std_logic lab=fq_qn}
C {lab_pin.sym} 1887 900 0 0 {name=l154 sig_type=std_logic lab=fq_y}
C {lab_pin.sym} 1927 930 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1927 900 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1907 1030 0 0 {name=Nfq8 model=nmos_lvt nfin=12 l=20n spiceprefix=}
C {lab_pin.sym} 1927 1000 0 1 {name=l157 sig_type=std_logic lab=fq_qn}
C {lab_pin.sym} 1887 1030 0 0 {name=l158 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1927 1060 0 1 {name=l159 sig_type=std_logic lab=fq_e}
C {lab_pin.sym} 1927 1030 0 1 {name=l160 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 2167 120 0 0 {name=Nfq9 model=nmos_lvt nfin=12 l=20n spiceprefix=}
C {lab_pin.sym} 2187 90 0 1 {name=l161 sig_type=std_logic lab=fq_e}
C {lab_pin.sym} 2147 120 0 0 {name=l162 sig_type=std_logic lab=fq_y}
C {lab_pin.sym} 2187 150 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2187 120 0 1 {name=l164 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2167 250 0 0 {name=Nfqop model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2187 220 0 1 {name=l165 sig_type=std_logic lab=q4}
C {lab_pin.sym} 2147 250 0 0 {name=l166 sig_type=std_logic lab=fq_qn}
C {lab_pin.sym} 2187 280 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2187 250 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2167 380 0 0 {name=Nfqon model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2187 350 0 1 {name=l169 sig_type=std_logic lab=q4}
C {lab_pin.sym} 2147 380 0 0 {name=l170 sig_type=std_logic lab=fq_qn}
C {lab_pin.sym} 2187 410 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2187 380 0 1 {name=l172 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2167 510 0 0 {name=Nfqdp model=pmos_lvt nfin=14 l=20n spiceprefix=}
C {lab_pin.sym} 2187 480 0 1 {name=l173 sig_type=std_logic lab=ck4q}
C {lab_pin.sym} 2147 510 0 0 {name=l174 sig_type=std_logic lab=fq_qn}
C {lab_pin.sym} 2187 540 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2187 510 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2167 640 0 0 {name=Nfqdn model=nmos_lvt nfin=14 l=20n spiceprefix=}
C {lab_pin.sym} 2187 610 0 1 {name=l177 sig_type=std_logic lab=ck4q}
C {lab_pin.sym} 2147 640 0 0 {name=l178 sig_type=std_logic lab=fq_qn}
C {lab_pin.sym} 2187 670 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2187 640 0 1 {name=l180 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2167 770 0 0 {name=Nfqb1 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2187 740 0 1 {name=l181 sig_type=std_logic lab=fqb_a}
C {lab_pin.sym} 2147 770 0 0 {name=l182 sig_type=std_logic lab=ib4}
C {lab_pin.sym} 2187 800 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2187 770 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 2167 900 0 0 {name=Nfqb2 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2187 870 0 1 {name=l185 sig_type=std_logic lab=fqb_x}
C {lab_pin.sym} 2147 900 0 0 {name=l186 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2187 930 0 1 {name=l187 sig_type=std_logic lab=fqb_a}
C {lab_pin.sym} 2187 900 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2167 1030 0 0 {name=Nfqb3 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2187 1000 0 1 {name=l189 sig_type=std_logic lab=fqb_x}
C {lab_pin.sym} 2147 1030 0 0 {name=l190 sig_type=std_logic lab=ib4}
C {lab_pin.sym} 2187 1060 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2187 1030 0 1 {name=l192 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2427 120 0 0 {name=Nfqb4 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2447 90 0 1 {name=l193 sig_type=std_logic lab=fqb_y}
C {lab_pin.sym} 2407 120 0 0 {name=l194 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2447 150 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2447 120 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2427 250 0 0 {name=Nfqb5 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 2447 220 0 1 {name=l197 sig_type=std_logic lab=fqb_y}
C {lab_pin.sym} 2407 250 0 0 {name=l198 sig_type=std_logic lab=fqb_x}
C {lab_pin.sym} 2447 280 0 1 {name=l199 sig_type=std_logic lab=fqb_c}
C {lab_pin.sym} 2447 250 0 1 {name=l200 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 2427 380 0 0 {name=Nfqb6 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 2447 350 0 1 {name=l201 sig_type=std_logic lab=fqb_c}
C {lab_pin.sym} 2407 380 0 0 {name=l202 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2447 410 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2447 380 0 1 {name=l204 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2427 510 0 0 {name=Nfqb7 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 2447 480 0 1 {name=l205 sig_type=std_logic lab=fqb_qn}
C {lab_pin.sym} 2407 510 0 0 {name=l206 sig_type=std_logic lab=fqb_y}
C {lab_pin.sym} 2447 540 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2447 510 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2427 640 0 0 {name=Nfqb8 model=nmos_lvt nfin=12 l=20n spiceprefix=}
C {lab_pin.sym} 2447 610 0 1 {name=l209 sig_type=std_logic lab=fqb_qn}
C {lab_pin.sym} 2407 640 0 0 {name=l210 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2447 670 0 1 {name=l211 sig_type=std_logic lab=fqb_e}
C {lab_pin.sym} 2447 640 0 1 {name=l212 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 2427 770 0 0 {name=Nfqb9 model=nmos_lvt nfin=12 l=20n spiceprefix=}
C {lab_pin.sym} 2447 740 0 1 {name=l213 sig_type=std_logic lab=fqb_e}
C {lab_pin.sym} 2407 770 0 0 {name=l214 sig_type=std_logic lab=fqb_y}
C {lab_pin.sym} 2447 800 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2447 770 0 1 {name=l216 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2427 900 0 0 {name=Nfqbop model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2447 870 0 1 {name=l217 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 2407 900 0 0 {name=l218 sig_type=std_logic lab=fqb_qn}
C {lab_pin.sym} 2447 930 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2447 900 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2427 1030 0 0 {name=Nfqbon model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2447 1000 0 1 {name=l221 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 2407 1030 0 0 {name=l222 sig_type=std_logic lab=fqb_qn}
C {lab_pin.sym} 2447 1060 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2447 1030 0 1 {name=l224 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2687 120 0 0 {name=Nfqbdp model=pmos_lvt nfin=14 l=20n spiceprefix=}
C {lab_pin.sym} 2707 90 0 1 {name=l225 sig_type=std_logic lab=ck4qb}
C {lab_pin.sym} 2667 120 0 0 {name=l226 sig_type=std_logic lab=fqb_qn}
C {lab_pin.sym} 2707 150 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2707 120 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2687 250 0 0 {name=Nfqbdn model=nmos_lvt nfin=14 l=20n spiceprefix=}
C {lab_pin.sym} 2707 220 0 1 {name=l229 sig_type=std_logic lab=ck4qb}
C {lab_pin.sym} 2667 250 0 0 {name=l230 sig_type=std_logic lab=fqb_qn}
C {lab_pin.sym} 2707 280 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2707 250 0 1 {name=l232 sig_type=std_logic lab=vss}
T {ck2 and ck2b} 3087 -260 0 0 0.5 0.5 {}
T {f2 toggles on every ck4q rise and f2b samples c2 on the same edge} 3087 -220 0 0 0.25 0.25 {}
T {in reset ck4q is held low, the stage-3 nodes float and the 1-fin force devices set ck2 high and ck2b low} 3087 -202 0 0 0.25 0.25 {}
T {the first ck4q rise after reset makes ck2 fall, so ck2 falls on the ck4q rises 1, 3, 5 and so on} 3087 -184 0 0 0.25 0.25 {}
T {16-fin pin inverters: each 2 GHz output drives four demuxes and the logic clock input} 3087 -166 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 3147 160 0 0 {name=Nf21 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3167 130 0 1 {name=l233 sig_type=std_logic lab=f2_a}
C {lab_pin.sym} 3127 160 0 0 {name=l234 sig_type=std_logic lab=f2_qn}
C {lab_pin.sym} 3167 190 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3167 160 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 3147 290 0 0 {name=Nf22 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3167 260 0 1 {name=l237 sig_type=std_logic lab=f2_x}
C {lab_pin.sym} 3127 290 0 0 {name=l238 sig_type=std_logic lab=ck4q}
C {lab_pin.sym} 3167 320 0 1 {name=l239 sig_type=std_logic lab=f2_a}
C {lab_pin.sym} 3167 290 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3147 420 0 0 {name=Nf23 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3167 390 0 1 {name=l241 sig_type=std_logic lab=f2_x}
C {lab_pin.sym} 3127 420 0 0 {name=l242 sig_type=std_logic lab=f2_qn}
C {lab_pin.sym} 3167 450 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3167 420 0 1 {name=l244 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 3147 550 0 0 {name=Nf24 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3167 520 0 1 {name=l245 sig_type=std_logic lab=f2_y}
C {lab_pin.sym} 3127 550 0 0 {name=l246 sig_type=std_logic lab=ck4q}
C {lab_pin.sym} 3167 580 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3167 550 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3147 680 0 0 {name=Nf25 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 3167 650 0 1 {name=l249 sig_type=std_logic lab=f2_y}
C {lab_pin.sym} 3127 680 0 0 {name=l250 sig_type=std_logic lab=f2_x}
C {lab_pin.sym} 3167 710 0 1 {name=l251 sig_type=std_logic lab=f2_c}
C {lab_pin.sym} 3167 680 0 1 {name=l252 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 3147 810 0 0 {name=Nf26 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 3167 780 0 1 {name=l253 sig_type=std_logic lab=f2_c}
C {lab_pin.sym} 3127 810 0 0 {name=l254 sig_type=std_logic lab=ck4q}
C {lab_pin.sym} 3167 840 0 1 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3167 810 0 1 {name=l256 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 3147 940 0 0 {name=Nf27 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 3167 910 0 1 {name=l257 sig_type=std_logic lab=f2_qn}
C {lab_pin.sym} 3127 940 0 0 {name=l258 sig_type=std_logic lab=f2_y}
C {lab_pin.sym} 3167 970 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3167 940 0 1 {name=l260 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3147 1070 0 0 {name=Nf28 model=nmos_lvt nfin=8 l=20n spiceprefix=}
C {lab_pin.sym} 3167 1040 0 1 {name=l261 sig_type=std_logic lab=f2_qn}
C {lab_pin.sym} 3127 1070 0 0 {name=l262 sig_type=std_logic lab=ck4q}
C {lab_pin.sym} 3167 1100 0 1 {name=l263 sig_type=std_logic lab=f2_e}
C {lab_pin.sym} 3167 1070 0 1 {name=l264 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 3407 160 0 0 {name=Nf29 model=nmos_lvt nfin=8 l=20n spiceprefix=}
C {lab_pin.sym} 3427 130 0 1 {name=l265 sig_type=std_logic lab=f2_e}
C {lab_pin.sym} 3387 160 0 0 {name=l266 sig_type=std_logic lab=f2_y}
C {lab_pin.sym} 3427 190 0 1 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3427 160 0 1 {name=l268 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 3407 290 0 0 {name=Nf2r model=nmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 3427 260 0 1 {name=l269 sig_type=std_logic lab=f2_qn}
C {lab_pin.sym} 3387 290 0 0 {name=l270 sig_type=std_logic lab=rst}
C {lab_pin.sym} 3427 320 0 1 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3427 290 0 1 {name=l272 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 3407 420 0 0 {name=Nf2op model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3427 390 0 1 {name=l273 sig_type=std_logic lab=c2}
C {lab_pin.sym} 3387 420 0 0 {name=l274 sig_type=std_logic lab=f2_qn}
C {lab_pin.sym} 3427 450 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3427 420 0 1 {name=l276 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3407 550 0 0 {name=Nf2on model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3427 520 0 1 {name=l277 sig_type=std_logic lab=c2}
C {lab_pin.sym} 3387 550 0 0 {name=l278 sig_type=std_logic lab=f2_qn}
C {lab_pin.sym} 3427 580 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3427 550 0 1 {name=l280 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 3407 680 0 0 {name=Nf2dp model=pmos_lvt nfin=16 l=20n spiceprefix=}
C {lab_pin.sym} 3427 650 0 1 {name=l281 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 3387 680 0 0 {name=l282 sig_type=std_logic lab=f2_qn}
C {lab_pin.sym} 3427 710 0 1 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3427 680 0 1 {name=l284 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3407 810 0 0 {name=Nf2dn model=nmos_lvt nfin=16 l=20n spiceprefix=}
C {lab_pin.sym} 3427 780 0 1 {name=l285 sig_type=std_logic lab=ck2}
C {lab_pin.sym} 3387 810 0 0 {name=l286 sig_type=std_logic lab=f2_qn}
C {lab_pin.sym} 3427 840 0 1 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3427 810 0 1 {name=l288 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 3407 940 0 0 {name=Nf2b1 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3427 910 0 1 {name=l289 sig_type=std_logic lab=f2b_a}
C {lab_pin.sym} 3387 940 0 0 {name=l290 sig_type=std_logic lab=c2}
C {lab_pin.sym} 3427 970 0 1 {name=l291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3427 940 0 1 {name=l292 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 3407 1070 0 0 {name=Nf2b2 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3427 1040 0 1 {name=l293 sig_type=std_logic lab=f2b_x}
C {lab_pin.sym} 3387 1070 0 0 {name=l294 sig_type=std_logic lab=ck4q}
C {lab_pin.sym} 3427 1100 0 1 {name=l295 sig_type=std_logic lab=f2b_a}
C {lab_pin.sym} 3427 1070 0 1 {name=l296 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3667 160 0 0 {name=Nf2b3 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3687 130 0 1 {name=l297 sig_type=std_logic lab=f2b_x}
C {lab_pin.sym} 3647 160 0 0 {name=l298 sig_type=std_logic lab=c2}
C {lab_pin.sym} 3687 190 0 1 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3687 160 0 1 {name=l300 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 3667 290 0 0 {name=Nf2b4 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3687 260 0 1 {name=l301 sig_type=std_logic lab=f2b_y}
C {lab_pin.sym} 3647 290 0 0 {name=l302 sig_type=std_logic lab=ck4q}
C {lab_pin.sym} 3687 320 0 1 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3687 290 0 1 {name=l304 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3667 420 0 0 {name=Nf2b5 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 3687 390 0 1 {name=l305 sig_type=std_logic lab=f2b_y}
C {lab_pin.sym} 3647 420 0 0 {name=l306 sig_type=std_logic lab=f2b_x}
C {lab_pin.sym} 3687 450 0 1 {name=l307 sig_type=std_logic lab=f2b_c}
C {lab_pin.sym} 3687 420 0 1 {name=l308 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 3667 550 0 0 {name=Nf2b6 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 3687 520 0 1 {name=l309 sig_type=std_logic lab=f2b_c}
C {lab_pin.sym} 3647 550 0 0 {name=l310 sig_type=std_logic lab=ck4q}
C {lab_pin.sym} 3687 580 0 1 {name=l311 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3687 550 0 1 {name=l312 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 3667 680 0 0 {name=Nf2b7 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 3687 650 0 1 {name=l313 sig_type=std_logic lab=f2b_qn}
C {lab_pin.sym} 3647 680 0 0 {name=l314 sig_type=std_logic lab=f2b_y}
C {lab_pin.sym} 3687 710 0 1 {name=l315 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3687 680 0 1 {name=l316 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3667 810 0 0 {name=Nf2b8 model=nmos_lvt nfin=8 l=20n spiceprefix=}
C {lab_pin.sym} 3687 780 0 1 {name=l317 sig_type=std_logic lab=f2b_qn}
C {lab_pin.sym} 3647 810 0 0 {name=l318 sig_type=std_logic lab=ck4q}
C {lab_pin.sym} 3687 840 0 1 {name=l319 sig_type=std_logic lab=f2b_e}
C {lab_pin.sym} 3687 810 0 1 {name=l320 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 3667 940 0 0 {name=Nf2b9 model=nmos_lvt nfin=8 l=20n spiceprefix=}
C {lab_pin.sym} 3687 910 0 1 {name=l321 sig_type=std_logic lab=f2b_e}
C {lab_pin.sym} 3647 940 0 0 {name=l322 sig_type=std_logic lab=f2b_y}
C {lab_pin.sym} 3687 970 0 1 {name=l323 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3687 940 0 1 {name=l324 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 3667 1070 0 0 {name=Nf2br model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 3687 1040 0 1 {name=l325 sig_type=std_logic lab=f2b_qn}
C {lab_pin.sym} 3647 1070 0 0 {name=l326 sig_type=std_logic lab=rstbi}
C {lab_pin.sym} 3687 1100 0 1 {name=l327 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3687 1070 0 1 {name=l328 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 3927 160 0 0 {name=Nf2bop model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3947 130 0 1 {name=l329 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 3907 160 0 0 {name=l330 sig_type=std_logic lab=f2b_qn}
C {lab_pin.sym} 3947 190 0 1 {name=l331 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3947 160 0 1 {name=l332 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3927 290 0 0 {name=Nf2bon model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3947 260 0 1 {name=l333 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 3907 290 0 0 {name=l334 sig_type=std_logic lab=f2b_qn}
C {lab_pin.sym} 3947 320 0 1 {name=l335 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3947 290 0 1 {name=l336 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 3927 420 0 0 {name=Nf2bdp model=pmos_lvt nfin=16 l=20n spiceprefix=}
C {lab_pin.sym} 3947 390 0 1 {name=l337 sig_type=std_logic lab=ck2b}
C {lab_pin.sym} 3907 420 0 0 {name=l338 sig_type=std_logic lab=f2b_qn}
C {lab_pin.sym} 3947 450 0 1 {name=l339 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3947 420 0 1 {name=l340 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3927 550 0 0 {name=Nf2bdn model=nmos_lvt nfin=16 l=20n spiceprefix=}
C {lab_pin.sym} 3947 520 0 1 {name=l341 sig_type=std_logic lab=ck2b}
C {lab_pin.sym} 3907 550 0 0 {name=l342 sig_type=std_logic lab=f2b_qn}
C {lab_pin.sym} 3947 580 0 1 {name=l343 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3947 550 0 1 {name=l344 sig_type=std_logic lab=vss}
T {matching loads} 4327 -260 0 0 0.5 0.5 {}
T {gate-only copies of a stage-1 input give every stage-3 node and every internal output the load that fi has} 4327 -220 0 0 0.25 0.25 {}
T {ck4qb carries a copy of the f2 and f2b clock load on ck4q} 4327 -202 0 0 0.25 0.25 {}
T {the four 4 GHz outputs agree within 1.4 ps of clock-to-output at tt in the lane (8.8 to 10.1 ps, lane bench at commit 90dc81f)} 4327 -184 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 4387 120 0 0 {name=Nmfib_qn0p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4407 90 0 1 {name=l345 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4367 120 0 0 {name=l346 sig_type=std_logic lab=fib_qn}
C {lab_pin.sym} 4407 150 0 1 {name=l347 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4407 120 0 1 {name=l348 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 4387 250 0 0 {name=Nmfib_qn0n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4407 220 0 1 {name=l349 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4367 250 0 0 {name=l350 sig_type=std_logic lab=fib_qn}
C {lab_pin.sym} 4407 280 0 1 {name=l351 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4407 250 0 1 {name=l352 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 4387 380 0 0 {name=Nmfq_qn0p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4407 350 0 1 {name=l353 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4367 380 0 0 {name=l354 sig_type=std_logic lab=fq_qn}
C {lab_pin.sym} 4407 410 0 1 {name=l355 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4407 380 0 1 {name=l356 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 4387 510 0 0 {name=Nmfq_qn0n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4407 480 0 1 {name=l357 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4367 510 0 0 {name=l358 sig_type=std_logic lab=fq_qn}
C {lab_pin.sym} 4407 540 0 1 {name=l359 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4407 510 0 1 {name=l360 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 4387 640 0 0 {name=Nmfqb_qn0p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4407 610 0 1 {name=l361 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4367 640 0 0 {name=l362 sig_type=std_logic lab=fqb_qn}
C {lab_pin.sym} 4407 670 0 1 {name=l363 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4407 640 0 1 {name=l364 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 4387 770 0 0 {name=Nmfqb_qn0n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4407 740 0 1 {name=l365 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4367 770 0 0 {name=l366 sig_type=std_logic lab=fqb_qn}
C {lab_pin.sym} 4407 800 0 1 {name=l367 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4407 770 0 1 {name=l368 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 4387 900 0 0 {name=Nmib40p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4407 870 0 1 {name=l369 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4367 900 0 0 {name=l370 sig_type=std_logic lab=ib4}
C {lab_pin.sym} 4407 930 0 1 {name=l371 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4407 900 0 1 {name=l372 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 4387 1030 0 0 {name=Nmib40n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4407 1000 0 1 {name=l373 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4367 1030 0 0 {name=l374 sig_type=std_logic lab=ib4}
C {lab_pin.sym} 4407 1060 0 1 {name=l375 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4407 1030 0 1 {name=l376 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 4647 120 0 0 {name=Nmq40p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4667 90 0 1 {name=l377 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4627 120 0 0 {name=l378 sig_type=std_logic lab=q4}
C {lab_pin.sym} 4667 150 0 1 {name=l379 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4667 120 0 1 {name=l380 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 4647 250 0 0 {name=Nmq40n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4667 220 0 1 {name=l381 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4627 250 0 0 {name=l382 sig_type=std_logic lab=q4}
C {lab_pin.sym} 4667 280 0 1 {name=l383 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4667 250 0 1 {name=l384 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 4647 380 0 0 {name=Nmq41p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4667 350 0 1 {name=l385 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4627 380 0 0 {name=l386 sig_type=std_logic lab=q4}
C {lab_pin.sym} 4667 410 0 1 {name=l387 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4667 380 0 1 {name=l388 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 4647 510 0 0 {name=Nmq41n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4667 480 0 1 {name=l389 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4627 510 0 0 {name=l390 sig_type=std_logic lab=q4}
C {lab_pin.sym} 4667 540 0 1 {name=l391 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4667 510 0 1 {name=l392 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 4647 640 0 0 {name=Nmqb40p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4667 610 0 1 {name=l393 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4627 640 0 0 {name=l394 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 4667 670 0 1 {name=l395 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4667 640 0 1 {name=l396 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 4647 770 0 0 {name=Nmqb40n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4667 740 0 1 {name=l397 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4627 770 0 0 {name=l398 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 4667 800 0 1 {name=l399 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4667 770 0 1 {name=l400 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 4647 900 0 0 {name=Nmqb41p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4667 870 0 1 {name=l401 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4627 900 0 0 {name=l402 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 4667 930 0 1 {name=l403 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4667 900 0 1 {name=l404 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 4647 1030 0 0 {name=Nmqb41n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4667 1000 0 1 {name=l405 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4627 1030 0 0 {name=l406 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 4667 1060 0 1 {name=l407 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4667 1030 0 1 {name=l408 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 4907 120 0 0 {name=Nmf2b_qn0p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4927 90 0 1 {name=l409 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4887 120 0 0 {name=l410 sig_type=std_logic lab=f2b_qn}
C {lab_pin.sym} 4927 150 0 1 {name=l411 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4927 120 0 1 {name=l412 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 4907 250 0 0 {name=Nmf2b_qn0n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4927 220 0 1 {name=l413 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4887 250 0 0 {name=l414 sig_type=std_logic lab=f2b_qn}
C {lab_pin.sym} 4927 280 0 1 {name=l415 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4927 250 0 1 {name=l416 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 4907 380 0 0 {name=Nmc2b0p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4927 350 0 1 {name=l417 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4887 380 0 0 {name=l418 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 4927 410 0 1 {name=l419 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4927 380 0 1 {name=l420 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 4907 510 0 0 {name=Nmc2b0n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 4927 480 0 1 {name=l421 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4887 510 0 0 {name=l422 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 4927 540 0 1 {name=l423 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4927 510 0 1 {name=l424 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 4907 640 0 0 {name=Nmck4qb0p model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 4927 610 0 1 {name=l425 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4887 640 0 0 {name=l426 sig_type=std_logic lab=ck4qb}
C {lab_pin.sym} 4927 670 0 1 {name=l427 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4927 640 0 1 {name=l428 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 4907 770 0 0 {name=Nmck4qb0n model=nmos_lvt nfin=12 l=20n spiceprefix=}
C {lab_pin.sym} 4927 740 0 1 {name=l429 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4887 770 0 0 {name=l430 sig_type=std_logic lab=ck4qb}
C {lab_pin.sym} 4927 800 0 1 {name=l431 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4927 770 0 1 {name=l432 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 4907 900 0 0 {name=Nmck4qb1p model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 4927 870 0 1 {name=l433 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4887 900 0 0 {name=l434 sig_type=std_logic lab=ck4qb}
C {lab_pin.sym} 4927 930 0 1 {name=l435 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4927 900 0 1 {name=l436 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 4907 1030 0 0 {name=Nmck4qb1n model=nmos_lvt nfin=12 l=20n spiceprefix=}
C {lab_pin.sym} 4927 1000 0 1 {name=l437 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4887 1030 0 0 {name=l438 sig_type=std_logic lab=ck4qb}
C {lab_pin.sym} 4927 1060 0 1 {name=l439 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4927 1030 0 1 {name=l440 sig_type=std_logic lab=vss}
