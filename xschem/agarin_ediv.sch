v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ckp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ckn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ck4i}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ck4ib}
C {opin.sym} -400 160 0 0 {name=p5 lab=ck4e}
C {opin.sym} -400 200 0 0 {name=p6 lab=ck4eb}
C {opin.sym} -400 240 0 0 {name=p7 lab=ck4eq}
C {opin.sym} -400 280 0 0 {name=p8 lab=ck4eqb}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
T {data phases in} 0 -260 0 0 0.5 0.5 {}
T {three inverters delay and swap ck4i and ck4ib, so that the retiming flops keep 10 ps of setup at offset 32 and of hold at offset 0 at every corner (setup_hold_ediv, lane bench)} 0 -220 0 0 0.25 0.25 {}
T {cke rises from 0 to 62.5 ps before ckd rise over the offsets 0 to 32, and ck4i and ck4ib change about 10 ps after ckd rise} 0 -202 0 0 0.25 0.25 {}
T {1-fin stages keep the load on the divider's pins small and add delay, the 2-fin last stage drives one flop's stage 1; four inverters left 1 ps of setup at ss_hot, two 8 ps of hold at ff_cold} 0 -184 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 60 240 0 0 {name=Nd1p model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 80 210 0 1 {name=l1 sig_type=std_logic lab=dly_i1}
C {lab_pin.sym} 40 240 0 0 {name=l2 sig_type=std_logic lab=ck4i}
C {lab_pin.sym} 80 270 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 240 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 60 370 0 0 {name=Nd1n model=nmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 80 340 0 1 {name=l5 sig_type=std_logic lab=dly_i1}
C {lab_pin.sym} 40 370 0 0 {name=l6 sig_type=std_logic lab=ck4i}
C {lab_pin.sym} 80 400 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 370 0 1 {name=l8 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 60 500 0 0 {name=Nd2p model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 80 470 0 1 {name=l9 sig_type=std_logic lab=dly_i2}
C {lab_pin.sym} 40 500 0 0 {name=l10 sig_type=std_logic lab=dly_i1}
C {lab_pin.sym} 80 530 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 500 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 60 630 0 0 {name=Nd2n model=nmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 80 600 0 1 {name=l13 sig_type=std_logic lab=dly_i2}
C {lab_pin.sym} 40 630 0 0 {name=l14 sig_type=std_logic lab=dly_i1}
C {lab_pin.sym} 80 660 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 630 0 1 {name=l16 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 60 760 0 0 {name=Nd3p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 80 730 0 1 {name=l17 sig_type=std_logic lab=dib}
C {lab_pin.sym} 40 760 0 0 {name=l18 sig_type=std_logic lab=dly_i2}
C {lab_pin.sym} 80 790 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 760 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 60 890 0 0 {name=Nd3n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 80 860 0 1 {name=l21 sig_type=std_logic lab=dib}
C {lab_pin.sym} 40 890 0 0 {name=l22 sig_type=std_logic lab=dly_i2}
C {lab_pin.sym} 80 920 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 890 0 1 {name=l24 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 60 1020 0 0 {name=Nd4p model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 80 990 0 1 {name=l25 sig_type=std_logic lab=dly_ib1}
C {lab_pin.sym} 40 1020 0 0 {name=l26 sig_type=std_logic lab=ck4ib}
C {lab_pin.sym} 80 1050 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1020 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 60 1150 0 0 {name=Nd4n model=nmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 80 1120 0 1 {name=l29 sig_type=std_logic lab=dly_ib1}
C {lab_pin.sym} 40 1150 0 0 {name=l30 sig_type=std_logic lab=ck4ib}
C {lab_pin.sym} 80 1180 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1150 0 1 {name=l32 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 320 240 0 0 {name=Nd5p model=pmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 340 210 0 1 {name=l33 sig_type=std_logic lab=dly_ib2}
C {lab_pin.sym} 300 240 0 0 {name=l34 sig_type=std_logic lab=dly_ib1}
C {lab_pin.sym} 340 270 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 240 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 320 370 0 0 {name=Nd5n model=nmos_lvt nfin=1 l=20n spiceprefix=}
C {lab_pin.sym} 340 340 0 1 {name=l37 sig_type=std_logic lab=dly_ib2}
C {lab_pin.sym} 300 370 0 0 {name=l38 sig_type=std_logic lab=dly_ib1}
C {lab_pin.sym} 340 400 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 370 0 1 {name=l40 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 320 500 0 0 {name=Nd6p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 340 470 0 1 {name=l41 sig_type=std_logic lab=di}
C {lab_pin.sym} 300 500 0 0 {name=l42 sig_type=std_logic lab=dly_ib2}
C {lab_pin.sym} 340 530 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 500 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 320 630 0 0 {name=Nd6n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 340 600 0 1 {name=l45 sig_type=std_logic lab=di}
C {lab_pin.sym} 300 630 0 0 {name=l46 sig_type=std_logic lab=dly_ib2}
C {lab_pin.sym} 340 660 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 630 0 1 {name=l48 sig_type=std_logic lab=vss}
T {ck4e and ck4eb} 607 -260 0 0 0.5 0.5 {}
T {every flop is a TSPC flop (p-latch, precharged stage, n-latch) with an output inverter, and fins are listed as stage 1 p/n, stage 2 p/n, stage 3 p/n, inverter p/n} 607 -220 0 0 0.25 0.25 {}
T {fe takes ck4i and feb takes ck4ib, each through three inverters, on cke rise, so the pair follows the data divider one cke period later and needs no reset of its own} 607 -202 0 0 0.25 0.25 {}
T {ck4e then rises on the cke rise that follows the E90 decision, as ck4i does on the ckd rise that follows D180} 607 -184 0 0 0.25 0.25 {}
T {three inverters (2, 2 and 4 fins) between the internal output and the pin inverter delay every edge phase by about 20 ps at tt} 607 -148 0 0 0.25 0.25 {}
T {that moves the edge captures later in their window: an edge slicer at a small input is slow (51.7 ps 1 mV past its threshold at ss_hot), while its late margin was 67 ps or more (lane bench)} 607 -130 0 0 0.25 0.25 {}
T {fins 4/2/2/4/4/12/2/2: the 4-fin stage-1 pull-up narrows the aperture seen through the input delay; stage 3 and the 14-fin pin inverters are those of agarin_div} 607 -166 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 667 240 0 0 {name=Nfe1 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 687 210 0 1 {name=l49 sig_type=std_logic lab=fe_a}
C {lab_pin.sym} 647 240 0 0 {name=l50 sig_type=std_logic lab=dib}
C {lab_pin.sym} 687 270 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 687 240 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 667 370 0 0 {name=Nfe2 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 687 340 0 1 {name=l53 sig_type=std_logic lab=fe_x}
C {lab_pin.sym} 647 370 0 0 {name=l54 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 687 400 0 1 {name=l55 sig_type=std_logic lab=fe_a}
C {lab_pin.sym} 687 370 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 667 500 0 0 {name=Nfe3 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 687 470 0 1 {name=l57 sig_type=std_logic lab=fe_x}
C {lab_pin.sym} 647 500 0 0 {name=l58 sig_type=std_logic lab=dib}
C {lab_pin.sym} 687 530 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 687 500 0 1 {name=l60 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 667 630 0 0 {name=Nfe4 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 687 600 0 1 {name=l61 sig_type=std_logic lab=fe_y}
C {lab_pin.sym} 647 630 0 0 {name=l62 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 687 660 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 687 630 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 667 760 0 0 {name=Nfe5 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 687 730 0 1 {name=l65 sig_type=std_logic lab=fe_y}
C {lab_pin.sym} 647 760 0 0 {name=l66 sig_type=std_logic lab=fe_x}
C {lab_pin.sym} 687 790 0 1 {name=l67 sig_type=std_logic lab=fe_c}
C {lab_pin.sym} 687 760 0 1 {name=l68 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 667 890 0 0 {name=Nfe6 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 687 860 0 1 {name=l69 sig_type=std_logic lab=fe_c}
C {lab_pin.sym} 647 890 0 0 {name=l70 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 687 920 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 687 890 0 1 {name=l72 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 667 1020 0 0 {name=Nfe7 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 687 990 0 1 {name=l73 sig_type=std_logic lab=fe_qn}
C {lab_pin.sym} 647 1020 0 0 {name=l74 sig_type=std_logic lab=fe_y}
C {lab_pin.sym} 687 1050 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 687 1020 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 667 1150 0 0 {name=Nfe8 model=nmos_lvt nfin=12 l=20n spiceprefix=}
C {lab_pin.sym} 687 1120 0 1 {name=l77 sig_type=std_logic lab=fe_qn}
C {lab_pin.sym} 647 1150 0 0 {name=l78 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 687 1180 0 1 {name=l79 sig_type=std_logic lab=fe_e}
C {lab_pin.sym} 687 1150 0 1 {name=l80 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 927 240 0 0 {name=Nfe9 model=nmos_lvt nfin=12 l=20n spiceprefix=}
C {lab_pin.sym} 947 210 0 1 {name=l81 sig_type=std_logic lab=fe_e}
C {lab_pin.sym} 907 240 0 0 {name=l82 sig_type=std_logic lab=fe_y}
C {lab_pin.sym} 947 270 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 947 240 0 1 {name=l84 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 927 370 0 0 {name=Nfeop model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 947 340 0 1 {name=l85 sig_type=std_logic lab=e4}
C {lab_pin.sym} 907 370 0 0 {name=l86 sig_type=std_logic lab=fe_qn}
C {lab_pin.sym} 947 400 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 947 370 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 927 500 0 0 {name=Nfeon model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 947 470 0 1 {name=l89 sig_type=std_logic lab=e4}
C {lab_pin.sym} 907 500 0 0 {name=l90 sig_type=std_logic lab=fe_qn}
C {lab_pin.sym} 947 530 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 947 500 0 1 {name=l92 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 927 630 0 0 {name=Nfel1p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 947 600 0 1 {name=l93 sig_type=std_logic lab=fe_l1}
C {lab_pin.sym} 907 630 0 0 {name=l94 sig_type=std_logic lab=e4}
C {lab_pin.sym} 947 660 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 947 630 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 927 760 0 0 {name=Nfel1n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 947 730 0 1 {name=l97 sig_type=std_logic lab=fe_l1}
C {lab_pin.sym} 907 760 0 0 {name=l98 sig_type=std_logic lab=e4}
C {lab_pin.sym} 947 790 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 947 760 0 1 {name=l100 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 927 890 0 0 {name=Nfel2p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 947 860 0 1 {name=l101 sig_type=std_logic lab=fe_l2}
C {lab_pin.sym} 907 890 0 0 {name=l102 sig_type=std_logic lab=fe_l1}
C {lab_pin.sym} 947 920 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 947 890 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 927 1020 0 0 {name=Nfel2n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 947 990 0 1 {name=l105 sig_type=std_logic lab=fe_l2}
C {lab_pin.sym} 907 1020 0 0 {name=l106 sig_type=std_logic lab=fe_l1}
C {lab_pin.sym} 947 1050 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 947 1020 0 1 {name=l108 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 927 1150 0 0 {name=Nfel3p model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 947 1120 0 1 {name=l109 sig_type=std_logic lab=fe_l3}
C {lab_pin.sym} 907 1150 0 0 {name=l110 sig_type=std_logic lab=fe_l2}
C {lab_pin.sym} 947 1180 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 947 1150 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1187 240 0 0 {name=Nfel3n model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 1207 210 0 1 {name=l113 sig_type=std_logic lab=fe_l3}
C {lab_pin.sym} 1167 240 0 0 {name=l114 sig_type=std_logic lab=fe_l2}
C {lab_pin.sym} 1207 270 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1207 240 0 1 {name=l116 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1187 370 0 0 {name=Nfedp model=pmos_lvt nfin=14 l=20n spiceprefix=}
C {lab_pin.sym} 1207 340 0 1 {name=l117 sig_type=std_logic lab=ck4e}
C {lab_pin.sym} 1167 370 0 0 {name=l118 sig_type=std_logic lab=fe_l3}
C {lab_pin.sym} 1207 400 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1207 370 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1187 500 0 0 {name=Nfedn model=nmos_lvt nfin=14 l=20n spiceprefix=}
C {lab_pin.sym} 1207 470 0 1 {name=l121 sig_type=std_logic lab=ck4e}
C {lab_pin.sym} 1167 500 0 0 {name=l122 sig_type=std_logic lab=fe_l3}
C {lab_pin.sym} 1207 530 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1207 500 0 1 {name=l124 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1187 630 0 0 {name=Nfeb1 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 1207 600 0 1 {name=l125 sig_type=std_logic lab=feb_a}
C {lab_pin.sym} 1167 630 0 0 {name=l126 sig_type=std_logic lab=di}
C {lab_pin.sym} 1207 660 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1207 630 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1187 760 0 0 {name=Nfeb2 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 1207 730 0 1 {name=l129 sig_type=std_logic lab=feb_x}
C {lab_pin.sym} 1167 760 0 0 {name=l130 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1207 790 0 1 {name=l131 sig_type=std_logic lab=feb_a}
C {lab_pin.sym} 1207 760 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1187 890 0 0 {name=Nfeb3 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1207 860 0 1 {name=l133 sig_type=std_logic lab=feb_x}
C {lab_pin.sym} 1167 890 0 0 {name=l134 sig_type=std_logic lab=di}
C {lab_pin.sym} 1207 920 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1207 890 0 1 {name=l136 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1187 1020 0 0 {name=Nfeb4 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1207 990 0 1 {name=l137 sig_type=std_logic lab=feb_y}
C {lab_pin.sym} 1167 1020 0 0 {name=l138 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1207 1050 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1207 1020 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1187 1150 0 0 {name=Nfeb5 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 1207 1120 0 1 {name=l141 sig_type=std_logic lab=feb_y}
C {lab_pin.sym} 1167 1150 0 0 {name=l142 sig_type=std_logic lab=feb_x}
C {lab_pin.sym} 1207 1180 0 1 {name=l143 sig_type=std_logic lab=feb_c}
C {lab_pin.sym} 1207 1150 0 1 {name=l144 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1447 240 0 0 {name=Nfeb6 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 1467 210 0 1 {name=l145 sig_type=std_logic lab=feb_c}
C {lab_pin.sym} 1427 240 0 0 {name=l146 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1467 270 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1467 240 0 1 {name=l148 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1447 370 0 0 {name=Nfeb7 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 1467 340 0 1 {name=l149 sig_type=std_logic lab=feb_qn}
C {lab_pin.sym} 1427 370 0 0 {name=l150 sig_type=std_logic lab=feb_y}
C {lab_pin.sym} 1467 400 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1467 370 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1447 500 0 0 {name=Nfeb8 model=nmos_lvt nfin=12 l=20n spiceprefix=}
C {lab_pin.sym} 1467 470 0 1 {name=l153 sig_type=std_logic lab=feb_qn}
C {lab_pin.sym} 1427 500 0 0 {name=l154 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1467 530 0 1 {name=l155 sig_type=std_logic lab=feb_e}
C {lab_pin.sym} 1467 500 0 1 {name=l156 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1447 630 0 0 {name=Nfeb9 model=nmos_lvt nfin=12 l=20n spiceprefix=}
C {lab_pin.sym} 1467 600 0 1 {name=l157 sig_type=std_logic lab=feb_e}
C {lab_pin.sym} 1427 630 0 0 {name=l158 sig_type=std_logic lab=feb_y}
C {lab_pin.sym} 1467 660 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1467 630 0 1 {name=l160 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1447 760 0 0 {name=Nfebop model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1467 730 0 1 {name=l161 sig_type=std_logic lab=eb4}
C {lab_pin.sym} 1427 760 0 0 {name=l162 sig_type=std_logic lab=feb_qn}
C {lab_pin.sym} 1467 790 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1467 760 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1447 890 0 0 {name=Nfebon model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1467 860 0 1 {name=l165 sig_type=std_logic lab=eb4}
C {lab_pin.sym} 1427 890 0 0 {name=l166 sig_type=std_logic lab=feb_qn}
C {lab_pin.sym} 1467 920 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1467 890 0 1 {name=l168 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1447 1020 0 0 {name=Nfebl1p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1467 990 0 1 {name=l169 sig_type=std_logic lab=feb_l1}
C {lab_pin.sym} 1427 1020 0 0 {name=l170 sig_type=std_logic lab=eb4}
C {lab_pin.sym} 1467 1050 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1467 1020 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1447 1150 0 0 {name=Nfebl1n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1467 1120 0 1 {name=l173 sig_type=std_logic lab=feb_l1}
C {lab_pin.sym} 1427 1150 0 0 {name=l174 sig_type=std_logic lab=eb4}
C {lab_pin.sym} 1467 1180 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1467 1150 0 1 {name=l176 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1707 240 0 0 {name=Nfebl2p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1727 210 0 1 {name=l177 sig_type=std_logic lab=feb_l2}
C {lab_pin.sym} 1687 240 0 0 {name=l178 sig_type=std_logic lab=feb_l1}
C {lab_pin.sym} 1727 270 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1727 240 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1707 370 0 0 {name=Nfebl2n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1727 340 0 1 {name=l181 sig_type=std_logic lab=feb_l2}
C {lab_pin.sym} 1687 370 0 0 {name=l182 sig_type=std_logic lab=feb_l1}
C {lab_pin.sym} 1727 400 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1727 370 0 1 {name=l184 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1707 500 0 0 {name=Nfebl3p model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 1727 470 0 1 {name=l185 sig_type=std_logic lab=feb_l3}
C {lab_pin.sym} 1687 500 0 0 {name=l186 sig_type=std_logic lab=feb_l2}
C {lab_pin.sym} 1727 530 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1727 500 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1707 630 0 0 {name=Nfebl3n model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 1727 600 0 1 {name=l189 sig_type=std_logic lab=feb_l3}
C {lab_pin.sym} 1687 630 0 0 {name=l190 sig_type=std_logic lab=feb_l2}
C {lab_pin.sym} 1727 660 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1727 630 0 1 {name=l192 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1707 760 0 0 {name=Nfebdp model=pmos_lvt nfin=14 l=20n spiceprefix=}
C {lab_pin.sym} 1727 730 0 1 {name=l193 sig_type=std_logic lab=ck4eb}
C {lab_pin.sym} 1687 760 0 0 {name=l194 sig_type=std_logic lab=feb_l3}
C {lab_pin.sym} 1727 790 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1727 760 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1707 890 0 0 {name=Nfebdn model=nmos_lvt nfin=14 l=20n spiceprefix=}
C {lab_pin.sym} 1727 860 0 1 {name=l197 sig_type=std_logic lab=ck4eb}
C {lab_pin.sym} 1687 890 0 0 {name=l198 sig_type=std_logic lab=feb_l3}
C {lab_pin.sym} 1727 920 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1727 890 0 1 {name=l200 sig_type=std_logic lab=vss}
T {ck4eq and ck4eqb} 1847 -260 0 0 0.5 0.5 {}
T {feq and feqb sample e4 and eb4 on ckn rise (cke fall), so ck4eq trails ck4e by half a cke period} 1847 -220 0 0 0.25 0.25 {}
T {same fins, output delay and pin inverters as fe and feb} 1847 -202 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 1907 240 0 0 {name=Nfeq1 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 1927 210 0 1 {name=l201 sig_type=std_logic lab=feq_a}
C {lab_pin.sym} 1887 240 0 0 {name=l202 sig_type=std_logic lab=e4}
C {lab_pin.sym} 1927 270 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1927 240 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1907 370 0 0 {name=Nfeq2 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 1927 340 0 1 {name=l205 sig_type=std_logic lab=feq_x}
C {lab_pin.sym} 1887 370 0 0 {name=l206 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1927 400 0 1 {name=l207 sig_type=std_logic lab=feq_a}
C {lab_pin.sym} 1927 370 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1907 500 0 0 {name=Nfeq3 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1927 470 0 1 {name=l209 sig_type=std_logic lab=feq_x}
C {lab_pin.sym} 1887 500 0 0 {name=l210 sig_type=std_logic lab=e4}
C {lab_pin.sym} 1927 530 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1927 500 0 1 {name=l212 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1907 630 0 0 {name=Nfeq4 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 1927 600 0 1 {name=l213 sig_type=std_logic lab=feq_y}
C {lab_pin.sym} 1887 630 0 0 {name=l214 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1927 660 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1927 630 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1907 760 0 0 {name=Nfeq5 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 1927 730 0 1 {name=l217 sig_type=std_logic lab=feq_y}
C {lab_pin.sym} 1887 760 0 0 {name=l218 sig_type=std_logic lab=feq_x}
C {lab_pin.sym} 1927 790 0 1 {name=l219 sig_type=std_logic lab=feq_c}
C {lab_pin.sym} 1927 760 0 1 {name=l220 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1907 890 0 0 {name=Nfeq6 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 1927 860 0 1 {name=l221 sig_type=std_logic lab=feq_c}
C {lab_pin.sym} 1887 890 0 0 {name=l222 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1927 920 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1927 890 0 1 {name=l224 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1907 1020 0 0 {name=Nfeq7 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 1927 990 0 1 {name=l225 sig_type=std_logic lab=feq_qn}
C {lab_pin.sym} 1887 1020 0 0 {name=l226 sig_type=std_logic lab=feq_y}
C {lab_pin.sym} 1927 1050 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1927 1020 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1907 1150 0 0 {name=Nfeq8 model=nmos_lvt nfin=12 l=20n spiceprefix=}
C {lab_pin.sym} 1927 1120 0 1 {name=l229 sig_type=std_logic lab=feq_qn}
C {lab_pin.sym} 1887 1150 0 0 {name=l230 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1927 1180 0 1 {name=l231 sig_type=std_logic lab=feq_e}
C {lab_pin.sym} 1927 1150 0 1 {name=l232 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 2167 240 0 0 {name=Nfeq9 model=nmos_lvt nfin=12 l=20n spiceprefix=}
C {lab_pin.sym} 2187 210 0 1 {name=l233 sig_type=std_logic lab=feq_e}
C {lab_pin.sym} 2147 240 0 0 {name=l234 sig_type=std_logic lab=feq_y}
C {lab_pin.sym} 2187 270 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2187 240 0 1 {name=l236 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2167 370 0 0 {name=Nfeqop model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2187 340 0 1 {name=l237 sig_type=std_logic lab=q4e}
C {lab_pin.sym} 2147 370 0 0 {name=l238 sig_type=std_logic lab=feq_qn}
C {lab_pin.sym} 2187 400 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2187 370 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2167 500 0 0 {name=Nfeqon model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2187 470 0 1 {name=l241 sig_type=std_logic lab=q4e}
C {lab_pin.sym} 2147 500 0 0 {name=l242 sig_type=std_logic lab=feq_qn}
C {lab_pin.sym} 2187 530 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2187 500 0 1 {name=l244 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2167 630 0 0 {name=Nfeql1p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2187 600 0 1 {name=l245 sig_type=std_logic lab=feq_l1}
C {lab_pin.sym} 2147 630 0 0 {name=l246 sig_type=std_logic lab=q4e}
C {lab_pin.sym} 2187 660 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2187 630 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2167 760 0 0 {name=Nfeql1n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2187 730 0 1 {name=l249 sig_type=std_logic lab=feq_l1}
C {lab_pin.sym} 2147 760 0 0 {name=l250 sig_type=std_logic lab=q4e}
C {lab_pin.sym} 2187 790 0 1 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2187 760 0 1 {name=l252 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2167 890 0 0 {name=Nfeql2p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2187 860 0 1 {name=l253 sig_type=std_logic lab=feq_l2}
C {lab_pin.sym} 2147 890 0 0 {name=l254 sig_type=std_logic lab=feq_l1}
C {lab_pin.sym} 2187 920 0 1 {name=l255 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2187 890 0 1 {name=l256 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2167 1020 0 0 {name=Nfeql2n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2187 990 0 1 {name=l257 sig_type=std_logic lab=feq_l2}
C {lab_pin.sym} 2147 1020 0 0 {name=l258 sig_type=std_logic lab=feq_l1}
C {lab_pin.sym} 2187 1050 0 1 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2187 1020 0 1 {name=l260 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2167 1150 0 0 {name=Nfeql3p model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 2187 1120 0 1 {name=l261 sig_type=std_logic lab=feq_l3}
C {lab_pin.sym} 2147 1150 0 0 {name=l262 sig_type=std_logic lab=feq_l2}
C {lab_pin.sym} 2187 1180 0 1 {name=l263 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2187 1150 0 1 {name=l264 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2427 240 0 0 {name=Nfeql3n model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 2447 210 0 1 {name=l265 sig_type=std_logic lab=feq_l3}
C {lab_pin.sym} 2407 240 0 0 {name=l266 sig_type=std_logic lab=feq_l2}
C {lab_pin.sym} 2447 270 0 1 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2447 240 0 1 {name=l268 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2427 370 0 0 {name=Nfeqdp model=pmos_lvt nfin=14 l=20n spiceprefix=}
C {lab_pin.sym} 2447 340 0 1 {name=l269 sig_type=std_logic lab=ck4eq}
C {lab_pin.sym} 2407 370 0 0 {name=l270 sig_type=std_logic lab=feq_l3}
C {lab_pin.sym} 2447 400 0 1 {name=l271 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2447 370 0 1 {name=l272 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2427 500 0 0 {name=Nfeqdn model=nmos_lvt nfin=14 l=20n spiceprefix=}
C {lab_pin.sym} 2447 470 0 1 {name=l273 sig_type=std_logic lab=ck4eq}
C {lab_pin.sym} 2407 500 0 0 {name=l274 sig_type=std_logic lab=feq_l3}
C {lab_pin.sym} 2447 530 0 1 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2447 500 0 1 {name=l276 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2427 630 0 0 {name=Nfeqb1 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 2447 600 0 1 {name=l277 sig_type=std_logic lab=feqb_a}
C {lab_pin.sym} 2407 630 0 0 {name=l278 sig_type=std_logic lab=eb4}
C {lab_pin.sym} 2447 660 0 1 {name=l279 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2447 630 0 1 {name=l280 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 2427 760 0 0 {name=Nfeqb2 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 2447 730 0 1 {name=l281 sig_type=std_logic lab=feqb_x}
C {lab_pin.sym} 2407 760 0 0 {name=l282 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2447 790 0 1 {name=l283 sig_type=std_logic lab=feqb_a}
C {lab_pin.sym} 2447 760 0 1 {name=l284 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2427 890 0 0 {name=Nfeqb3 model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2447 860 0 1 {name=l285 sig_type=std_logic lab=feqb_x}
C {lab_pin.sym} 2407 890 0 0 {name=l286 sig_type=std_logic lab=eb4}
C {lab_pin.sym} 2447 920 0 1 {name=l287 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2447 890 0 1 {name=l288 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2427 1020 0 0 {name=Nfeqb4 model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2447 990 0 1 {name=l289 sig_type=std_logic lab=feqb_y}
C {lab_pin.sym} 2407 1020 0 0 {name=l290 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2447 1050 0 1 {name=l291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2447 1020 0 1 {name=l292 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2427 1150 0 0 {name=Nfeqb5 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 2447 1120 0 1 {name=l293 sig_type=std_logic lab=feqb_y}
C {lab_pin.sym} 2407 1150 0 0 {name=l294 sig_type=std_logic lab=feqb_x}
C {lab_pin.sym} 2447 1180 0 1 {name=l295 sig_type=std_logic lab=feqb_c}
C {lab_pin.sym} 2447 1150 0 1 {name=l296 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 2687 240 0 0 {name=Nfeqb6 model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 2707 210 0 1 {name=l297 sig_type=std_logic lab=feqb_c}
C {lab_pin.sym} 2667 240 0 0 {name=l298 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2707 270 0 1 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2707 240 0 1 {name=l300 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2687 370 0 0 {name=Nfeqb7 model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 2707 340 0 1 {name=l301 sig_type=std_logic lab=feqb_qn}
C {lab_pin.sym} 2667 370 0 0 {name=l302 sig_type=std_logic lab=feqb_y}
C {lab_pin.sym} 2707 400 0 1 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2707 370 0 1 {name=l304 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2687 500 0 0 {name=Nfeqb8 model=nmos_lvt nfin=12 l=20n spiceprefix=}
C {lab_pin.sym} 2707 470 0 1 {name=l305 sig_type=std_logic lab=feqb_qn}
C {lab_pin.sym} 2667 500 0 0 {name=l306 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2707 530 0 1 {name=l307 sig_type=std_logic lab=feqb_e}
C {lab_pin.sym} 2707 500 0 1 {name=l308 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 2687 630 0 0 {name=Nfeqb9 model=nmos_lvt nfin=12 l=20n spiceprefix=}
C {lab_pin.sym} 2707 600 0 1 {name=l309 sig_type=std_logic lab=feqb_e}
C {lab_pin.sym} 2667 630 0 0 {name=l310 sig_type=std_logic lab=feqb_y}
C {lab_pin.sym} 2707 660 0 1 {name=l311 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2707 630 0 1 {name=l312 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2687 760 0 0 {name=Nfeqbop model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2707 730 0 1 {name=l313 sig_type=std_logic lab=qb4e}
C {lab_pin.sym} 2667 760 0 0 {name=l314 sig_type=std_logic lab=feqb_qn}
C {lab_pin.sym} 2707 790 0 1 {name=l315 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2707 760 0 1 {name=l316 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2687 890 0 0 {name=Nfeqbon model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2707 860 0 1 {name=l317 sig_type=std_logic lab=qb4e}
C {lab_pin.sym} 2667 890 0 0 {name=l318 sig_type=std_logic lab=feqb_qn}
C {lab_pin.sym} 2707 920 0 1 {name=l319 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2707 890 0 1 {name=l320 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2687 1020 0 0 {name=Nfeqbl1p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2707 990 0 1 {name=l321 sig_type=std_logic lab=feqb_l1}
C {lab_pin.sym} 2667 1020 0 0 {name=l322 sig_type=std_logic lab=qb4e}
C {lab_pin.sym} 2707 1050 0 1 {name=l323 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2707 1020 0 1 {name=l324 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2687 1150 0 0 {name=Nfeqbl1n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2707 1120 0 1 {name=l325 sig_type=std_logic lab=feqb_l1}
C {lab_pin.sym} 2667 1150 0 0 {name=l326 sig_type=std_logic lab=qb4e}
C {lab_pin.sym} 2707 1180 0 1 {name=l327 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2707 1150 0 1 {name=l328 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2947 240 0 0 {name=Nfeqbl2p model=pmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2967 210 0 1 {name=l329 sig_type=std_logic lab=feqb_l2}
C {lab_pin.sym} 2927 240 0 0 {name=l330 sig_type=std_logic lab=feqb_l1}
C {lab_pin.sym} 2967 270 0 1 {name=l331 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2967 240 0 1 {name=l332 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2947 370 0 0 {name=Nfeqbl2n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 2967 340 0 1 {name=l333 sig_type=std_logic lab=feqb_l2}
C {lab_pin.sym} 2927 370 0 0 {name=l334 sig_type=std_logic lab=feqb_l1}
C {lab_pin.sym} 2967 400 0 1 {name=l335 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2967 370 0 1 {name=l336 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2947 500 0 0 {name=Nfeqbl3p model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 2967 470 0 1 {name=l337 sig_type=std_logic lab=feqb_l3}
C {lab_pin.sym} 2927 500 0 0 {name=l338 sig_type=std_logic lab=feqb_l2}
C {lab_pin.sym} 2967 530 0 1 {name=l339 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2967 500 0 1 {name=l340 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2947 630 0 0 {name=Nfeqbl3n model=nmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 2967 600 0 1 {name=l341 sig_type=std_logic lab=feqb_l3}
C {lab_pin.sym} 2927 630 0 0 {name=l342 sig_type=std_logic lab=feqb_l2}
C {lab_pin.sym} 2967 660 0 1 {name=l343 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2967 630 0 1 {name=l344 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2947 760 0 0 {name=Nfeqbdp model=pmos_lvt nfin=14 l=20n spiceprefix=}
C {lab_pin.sym} 2967 730 0 1 {name=l345 sig_type=std_logic lab=ck4eqb}
C {lab_pin.sym} 2927 760 0 0 {name=l346 sig_type=std_logic lab=feqb_l3}
C {lab_pin.sym} 2967 790 0 1 {name=l347 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2967 760 0 1 {name=l348 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2947 890 0 0 {name=Nfeqbdn model=nmos_lvt nfin=14 l=20n spiceprefix=}
C {lab_pin.sym} 2967 860 0 1 {name=l349 sig_type=std_logic lab=ck4eqb}
C {lab_pin.sym} 2927 890 0 0 {name=l350 sig_type=std_logic lab=feqb_l3}
C {lab_pin.sym} 2967 920 0 1 {name=l351 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2967 890 0 1 {name=l352 sig_type=std_logic lab=vss}
T {matching loads} 3087 -260 0 0 0.5 0.5 {}
T {gate-only copies of a flop's stage-1 input give q4e and qb4e the load that feq and feqb put on e4 and eb4} 3087 -220 0 0 0.25 0.25 {}
C {asap7_pfet.sym} 3147 240 0 0 {name=Nmq4e0p model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 3167 210 0 1 {name=l353 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3127 240 0 0 {name=l354 sig_type=std_logic lab=q4e}
C {lab_pin.sym} 3167 270 0 1 {name=l355 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3167 240 0 1 {name=l356 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3147 370 0 0 {name=Nmq4e0n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3167 340 0 1 {name=l357 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3127 370 0 0 {name=l358 sig_type=std_logic lab=q4e}
C {lab_pin.sym} 3167 400 0 1 {name=l359 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3167 370 0 1 {name=l360 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 3147 500 0 0 {name=Nmqb4e0p model=pmos_lvt nfin=4 l=20n spiceprefix=}
C {lab_pin.sym} 3167 470 0 1 {name=l361 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3127 500 0 0 {name=l362 sig_type=std_logic lab=qb4e}
C {lab_pin.sym} 3167 530 0 1 {name=l363 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3167 500 0 1 {name=l364 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 3147 630 0 0 {name=Nmqb4e0n model=nmos_lvt nfin=2 l=20n spiceprefix=}
C {lab_pin.sym} 3167 600 0 1 {name=l365 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3127 630 0 0 {name=l366 sig_type=std_logic lab=qb4e}
C {lab_pin.sym} 3167 660 0 1 {name=l367 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3167 630 0 1 {name=l368 sig_type=std_logic lab=vss}
