v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -1200 0 0 {name=p1 lab=ckip}
C {ipin.sym} 0 -1160 0 0 {name=p2 lab=ckin}
C {ipin.sym} 0 -1120 0 0 {name=p3 lab=ckqp}
C {ipin.sym} 0 -1080 0 0 {name=p4 lab=ckqn}
C {ipin.sym} 0 -1040 0 0 {name=p5 lab=w[15:0]}
C {ipin.sym} 0 -1000 0 0 {name=p6 lab=si}
C {ipin.sym} 0 -960 0 0 {name=p7 lab=sq}
C {ipin.sym} 0 -920 0 0 {name=p8 lab=ibias}
C {opin.sym} 0 -880 0 0 {name=p9 lab=ckp}
C {opin.sym} 0 -840 0 0 {name=p10 lab=ckn}
C {iopin.sym} 0 -800 0 0 {name=p11 lab=vdd}
C {iopin.sym} 0 -760 0 0 {name=p12 lab=vss}
T {agarin_pi: 6-bit current-steering phase interpolator with quadrant select} -40 -1400 0 0 0.5 0.5 {}
T {code bit complements} 240 -1320 0 0 0.3 0.3 {}
C {asap7_pfet.sym} 300 -1200 0 0 {name=Nwb[15:0]p model=pmos_lvt nfin=1 l=20n spiceprefix=""}
C {lab_pin.sym} 320 -1230 0 1 {name=l1 sig_type=std_logic lab=wb[15:0]}
C {lab_pin.sym} 280 -1200 0 0 {name=l2 sig_type=std_logic lab=w[15:0]}
C {lab_pin.sym} 320 -1170 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -1200 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 300 -1080 0 0 {name=Nwb[15:0]n model=nmos_lvt nfin=1 l=20n spiceprefix=""}
C {lab_pin.sym} 320 -1110 0 1 {name=l5 sig_type=std_logic lab=wb[15:0]}
C {lab_pin.sym} 280 -1080 0 0 {name=l6 sig_type=std_logic lab=w[15:0]}
C {lab_pin.sym} 320 -1050 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -1080 0 1 {name=l8 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 520 -1200 0 0 {name=Nsibp model=pmos_lvt nfin=1 l=20n spiceprefix=""}
C {lab_pin.sym} 540 -1230 0 1 {name=l9 sig_type=std_logic lab=sib}
C {lab_pin.sym} 500 -1200 0 0 {name=l10 sig_type=std_logic lab=si}
C {lab_pin.sym} 540 -1170 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -1200 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 520 -1080 0 0 {name=Nsibn model=nmos_lvt nfin=1 l=20n spiceprefix=""}
C {lab_pin.sym} 540 -1110 0 1 {name=l13 sig_type=std_logic lab=sib}
C {lab_pin.sym} 500 -1080 0 0 {name=l14 sig_type=std_logic lab=si}
C {lab_pin.sym} 540 -1050 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -1080 0 1 {name=l16 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 740 -1200 0 0 {name=Nsqbp model=pmos_lvt nfin=1 l=20n spiceprefix=""}
C {lab_pin.sym} 760 -1230 0 1 {name=l17 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 720 -1200 0 0 {name=l18 sig_type=std_logic lab=sq}
C {lab_pin.sym} 760 -1170 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 -1200 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 740 -1080 0 0 {name=Nsqbn model=nmos_lvt nfin=1 l=20n spiceprefix=""}
C {lab_pin.sym} 760 -1110 0 1 {name=l21 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 720 -1080 0 0 {name=l22 sig_type=std_logic lab=sq}
C {lab_pin.sym} 760 -1050 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 -1080 0 1 {name=l24 sig_type=std_logic lab=vss}
T {1-fin inverters: w, si and sq are static levels from the code
sources, so the cell makes its own complements at minimum size.
A code pin sees 5 fins: this inverter (1n + 1p), Nion 2, Nqoff 1.} 240 -1000 0 0 0.22 0.22 {}
T {bias and unit tail gates} 1040 -1320 0 0 0.3 0.3 {}
C {asap7_nfet.sym} 1100 -1200 0 0 {name=Nbias model=nmos_lvt nfin=32 l=20n spiceprefix=""}
C {lab_pin.sym} 1120 -1230 0 1 {name=l25 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1080 -1200 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1120 -1170 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -1200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1320 -1200 0 0 {name=Nion[15:0] model=nmos_slvt nfin=2 l=20n spiceprefix=""}
C {lab_pin.sym} 1340 -1230 0 1 {name=l29 sig_type=std_logic lab=gi[15:0]}
C {lab_pin.sym} 1300 -1200 0 0 {name=l30 sig_type=std_logic lab=w[15:0]}
C {lab_pin.sym} 1340 -1170 0 1 {name=l31 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1340 -1200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1320 -1080 0 0 {name=Nioff[15:0] model=nmos_lvt nfin=1 l=20n spiceprefix=""}
C {lab_pin.sym} 1340 -1110 0 1 {name=l33 sig_type=std_logic lab=gi[15:0]}
C {lab_pin.sym} 1300 -1080 0 0 {name=l34 sig_type=std_logic lab=wb[15:0]}
C {lab_pin.sym} 1340 -1050 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 -1080 0 1 {name=l36 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1540 -1200 0 0 {name=Nqon[15:0] model=nmos_slvt nfin=2 l=20n spiceprefix=""}
C {lab_pin.sym} 1560 -1230 0 1 {name=l37 sig_type=std_logic lab=gq[15:0]}
C {lab_pin.sym} 1520 -1200 0 0 {name=l38 sig_type=std_logic lab=wb[15:0]}
C {lab_pin.sym} 1560 -1170 0 1 {name=l39 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1560 -1200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1540 -1080 0 0 {name=Nqoff[15:0] model=nmos_lvt nfin=1 l=20n spiceprefix=""}
C {lab_pin.sym} 1560 -1110 0 1 {name=l41 sig_type=std_logic lab=gq[15:0]}
C {lab_pin.sym} 1520 -1080 0 0 {name=l42 sig_type=std_logic lab=w[15:0]}
C {lab_pin.sym} 1560 -1050 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 -1080 0 1 {name=l44 sig_type=std_logic lab=vss}
T {Nbias 32 fins: ibias (100 uA at tt) at 3.1 uA a fin, the density of
every 24-fin unit tail, so a unit carries 0.75 ibias and the core 12 ibias.
Gate switches Nion/Nqon are slvt: they pass the bias (0.31 V at tt) with
only vdd - 0.31 V of gate drive, so a new tail gate charges through its
switch for most of a cycle. 2 fins each: with 0.30 fF a net the worst code
settled within 0.64 ps of its mean at ss_cold with 1-fin switches and within
0.29 ps with 2, and within 0.34 ps at ss_hot either way (pi bench, wire-load
study at commit 2171df8).
The curve bench holds each code three cycles and times the last two.
w[k] = 1 connects unit k to the I pair and grounds its Q gate.
Cbias 1 pF holds the line while a code step charges a new tail gate from it.
Without it the line sagged 2 mV over the cycle after a step at ss_hot, the
held gates followed through their switches, the core current was still low
a cycle later, and the AC-coupled converter moved the first timed edge
1.2 ps from the second. With it and the 2-fin switches the worst code
settles within 0.14 ps of its mean at ss_cold and 0.19 ps at ss_hot over
the timed cycles (pi bench at commit 8430f87). It carries no DC current,
so the operating point is unchanged.} 1040 -1000 0 0 0.22 0.22 {}
C {agarin_cap.sym} 1100 -1080 0 0 {name=Cbias value=1p}
C {lab_pin.sym} 1100 -1110 0 1 {name=l229 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1100 -1050 0 1 {name=l230 sig_type=std_logic lab=vss}
T {16 unit tails a pair} 1840 -1320 0 0 0.3 0.3 {}
C {asap7_nfet.sym} 1900 -1200 0 0 {name=Nti[15:0] model=nmos_lvt nfin=24 l=20n spiceprefix=""}
C {lab_pin.sym} 1920 -1230 0 1 {name=l45 sig_type=std_logic lab=ti}
C {lab_pin.sym} 1880 -1200 0 0 {name=l46 sig_type=std_logic lab=gi[15:0]}
C {lab_pin.sym} 1920 -1170 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 -1200 0 1 {name=l48 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 2120 -1200 0 0 {name=Ntq[15:0] model=nmos_lvt nfin=24 l=20n spiceprefix=""}
C {lab_pin.sym} 2140 -1230 0 1 {name=l49 sig_type=std_logic lab=tq}
C {lab_pin.sym} 2100 -1200 0 0 {name=l50 sig_type=std_logic lab=gq[15:0]}
C {lab_pin.sym} 2140 -1170 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 -1200 0 1 {name=l52 sig_type=std_logic lab=vss}
T {24 fins a unit: vdsat 0.10 V. Tail node minimum at code 0 is
vdsat + 115 mV at tt and vdsat + 75 mV at ss_hot behind agarin_ckbuf
(pi_operating_point at commit 10a5691), above the 50 mV headroom rule.} 1840 -1120 0 0 0.22 0.22 {}
T {quadrant select: input polarity muxes} 240 -620 0 0 0.3 0.3 {}
C {asap7_nfet.sym} 300 -500 0 0 {name=Nmian model=nmos_lvt nfin=4 l=20n spiceprefix=""}
C {lab_pin.sym} 320 -530 0 1 {name=l53 sig_type=std_logic lab=ckip}
C {lab_pin.sym} 280 -500 0 0 {name=l54 sig_type=std_logic lab=si}
C {lab_pin.sym} 320 -470 0 1 {name=l55 sig_type=std_logic lab=gia}
C {lab_pin.sym} 320 -500 0 1 {name=l56 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 300 -380 0 0 {name=Nmiap model=pmos_lvt nfin=8 l=20n spiceprefix=""}
C {lab_pin.sym} 320 -410 0 1 {name=l57 sig_type=std_logic lab=ckip}
C {lab_pin.sym} 280 -380 0 0 {name=l58 sig_type=std_logic lab=sib}
C {lab_pin.sym} 320 -350 0 1 {name=l59 sig_type=std_logic lab=gia}
C {lab_pin.sym} 320 -380 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 300 -260 0 0 {name=Nmiaxn model=nmos_lvt nfin=4 l=20n spiceprefix=""}
C {lab_pin.sym} 320 -290 0 1 {name=l61 sig_type=std_logic lab=ckin}
C {lab_pin.sym} 280 -260 0 0 {name=l62 sig_type=std_logic lab=sib}
C {lab_pin.sym} 320 -230 0 1 {name=l63 sig_type=std_logic lab=gia}
C {lab_pin.sym} 320 -260 0 1 {name=l64 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 300 -140 0 0 {name=Nmiaxp model=pmos_lvt nfin=8 l=20n spiceprefix=""}
C {lab_pin.sym} 320 -170 0 1 {name=l65 sig_type=std_logic lab=ckin}
C {lab_pin.sym} 280 -140 0 0 {name=l66 sig_type=std_logic lab=si}
C {lab_pin.sym} 320 -110 0 1 {name=l67 sig_type=std_logic lab=gia}
C {lab_pin.sym} 320 -140 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 520 -500 0 0 {name=Nmibn model=nmos_lvt nfin=4 l=20n spiceprefix=""}
C {lab_pin.sym} 540 -530 0 1 {name=l69 sig_type=std_logic lab=ckin}
C {lab_pin.sym} 500 -500 0 0 {name=l70 sig_type=std_logic lab=si}
C {lab_pin.sym} 540 -470 0 1 {name=l71 sig_type=std_logic lab=gib}
C {lab_pin.sym} 540 -500 0 1 {name=l72 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 520 -380 0 0 {name=Nmibp model=pmos_lvt nfin=8 l=20n spiceprefix=""}
C {lab_pin.sym} 540 -410 0 1 {name=l73 sig_type=std_logic lab=ckin}
C {lab_pin.sym} 500 -380 0 0 {name=l74 sig_type=std_logic lab=sib}
C {lab_pin.sym} 540 -350 0 1 {name=l75 sig_type=std_logic lab=gib}
C {lab_pin.sym} 540 -380 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 520 -260 0 0 {name=Nmibxn model=nmos_lvt nfin=4 l=20n spiceprefix=""}
C {lab_pin.sym} 540 -290 0 1 {name=l77 sig_type=std_logic lab=ckip}
C {lab_pin.sym} 500 -260 0 0 {name=l78 sig_type=std_logic lab=sib}
C {lab_pin.sym} 540 -230 0 1 {name=l79 sig_type=std_logic lab=gib}
C {lab_pin.sym} 540 -260 0 1 {name=l80 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 520 -140 0 0 {name=Nmibxp model=pmos_lvt nfin=8 l=20n spiceprefix=""}
C {lab_pin.sym} 540 -170 0 1 {name=l81 sig_type=std_logic lab=ckip}
C {lab_pin.sym} 500 -140 0 0 {name=l82 sig_type=std_logic lab=si}
C {lab_pin.sym} 540 -110 0 1 {name=l83 sig_type=std_logic lab=gib}
C {lab_pin.sym} 540 -140 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 740 -500 0 0 {name=Nmqan model=nmos_lvt nfin=4 l=20n spiceprefix=""}
C {lab_pin.sym} 760 -530 0 1 {name=l85 sig_type=std_logic lab=ckqp}
C {lab_pin.sym} 720 -500 0 0 {name=l86 sig_type=std_logic lab=sq}
C {lab_pin.sym} 760 -470 0 1 {name=l87 sig_type=std_logic lab=gqa}
C {lab_pin.sym} 760 -500 0 1 {name=l88 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 740 -380 0 0 {name=Nmqap model=pmos_lvt nfin=8 l=20n spiceprefix=""}
C {lab_pin.sym} 760 -410 0 1 {name=l89 sig_type=std_logic lab=ckqp}
C {lab_pin.sym} 720 -380 0 0 {name=l90 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 760 -350 0 1 {name=l91 sig_type=std_logic lab=gqa}
C {lab_pin.sym} 760 -380 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 740 -260 0 0 {name=Nmqaxn model=nmos_lvt nfin=4 l=20n spiceprefix=""}
C {lab_pin.sym} 760 -290 0 1 {name=l93 sig_type=std_logic lab=ckqn}
C {lab_pin.sym} 720 -260 0 0 {name=l94 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 760 -230 0 1 {name=l95 sig_type=std_logic lab=gqa}
C {lab_pin.sym} 760 -260 0 1 {name=l96 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 740 -140 0 0 {name=Nmqaxp model=pmos_lvt nfin=8 l=20n spiceprefix=""}
C {lab_pin.sym} 760 -170 0 1 {name=l97 sig_type=std_logic lab=ckqn}
C {lab_pin.sym} 720 -140 0 0 {name=l98 sig_type=std_logic lab=sq}
C {lab_pin.sym} 760 -110 0 1 {name=l99 sig_type=std_logic lab=gqa}
C {lab_pin.sym} 760 -140 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 960 -500 0 0 {name=Nmqbn model=nmos_lvt nfin=4 l=20n spiceprefix=""}
C {lab_pin.sym} 980 -530 0 1 {name=l101 sig_type=std_logic lab=ckqn}
C {lab_pin.sym} 940 -500 0 0 {name=l102 sig_type=std_logic lab=sq}
C {lab_pin.sym} 980 -470 0 1 {name=l103 sig_type=std_logic lab=gqb}
C {lab_pin.sym} 980 -500 0 1 {name=l104 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 960 -380 0 0 {name=Nmqbp model=pmos_lvt nfin=8 l=20n spiceprefix=""}
C {lab_pin.sym} 980 -410 0 1 {name=l105 sig_type=std_logic lab=ckqn}
C {lab_pin.sym} 940 -380 0 0 {name=l106 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 980 -350 0 1 {name=l107 sig_type=std_logic lab=gqb}
C {lab_pin.sym} 980 -380 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 960 -260 0 0 {name=Nmqbxn model=nmos_lvt nfin=4 l=20n spiceprefix=""}
C {lab_pin.sym} 980 -290 0 1 {name=l109 sig_type=std_logic lab=ckqp}
C {lab_pin.sym} 940 -260 0 0 {name=l110 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 980 -230 0 1 {name=l111 sig_type=std_logic lab=gqb}
C {lab_pin.sym} 980 -260 0 1 {name=l112 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 960 -140 0 0 {name=Nmqbxp model=pmos_lvt nfin=8 l=20n spiceprefix=""}
C {lab_pin.sym} 980 -170 0 1 {name=l113 sig_type=std_logic lab=ckqp}
C {lab_pin.sym} 940 -140 0 0 {name=l114 sig_type=std_logic lab=sq}
C {lab_pin.sym} 980 -110 0 1 {name=l115 sig_type=std_logic lab=gqb}
C {lab_pin.sym} 980 -140 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {Polarity muxes, transmission gates of 4n + 8p fins, one path for
either sign. si = 1 gives the I pair true polarity (ckip on Nia),
si = 0 swaps ckip and ckin. The mux of a pair only switches at a code
where that pair carries no unit.} 240 -60 0 0 0.22 0.22 {}
T {I and Q pairs, CML loads} 1240 -620 0 0 0.3 0.3 {}
C {asap7_nfet.sym} 1300 -260 0 0 {name=Nia model=nmos_lvt nfin=96 l=20n spiceprefix=""}
C {lab_pin.sym} 1320 -290 0 1 {name=l117 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1280 -260 0 0 {name=l118 sig_type=std_logic lab=gia}
C {lab_pin.sym} 1320 -230 0 1 {name=l119 sig_type=std_logic lab=ti}
C {lab_pin.sym} 1320 -260 0 1 {name=l120 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1520 -260 0 0 {name=Nib model=nmos_lvt nfin=96 l=20n spiceprefix=""}
C {lab_pin.sym} 1540 -290 0 1 {name=l121 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1500 -260 0 0 {name=l122 sig_type=std_logic lab=gib}
C {lab_pin.sym} 1540 -230 0 1 {name=l123 sig_type=std_logic lab=ti}
C {lab_pin.sym} 1540 -260 0 1 {name=l124 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1740 -260 0 0 {name=Nqa model=nmos_lvt nfin=96 l=20n spiceprefix=""}
C {lab_pin.sym} 1760 -290 0 1 {name=l125 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1720 -260 0 0 {name=l126 sig_type=std_logic lab=gqa}
C {lab_pin.sym} 1760 -230 0 1 {name=l127 sig_type=std_logic lab=tq}
C {lab_pin.sym} 1760 -260 0 1 {name=l128 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1960 -260 0 0 {name=Nqb model=nmos_lvt nfin=96 l=20n spiceprefix=""}
C {lab_pin.sym} 1980 -290 0 1 {name=l129 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1940 -260 0 0 {name=l130 sig_type=std_logic lab=gqb}
C {lab_pin.sym} 1980 -230 0 1 {name=l131 sig_type=std_logic lab=tq}
C {lab_pin.sym} 1980 -260 0 1 {name=l132 sig_type=std_logic lab=vss}
C {agarin_res.sym} 1300 -500 0 0 {name=Rlp value=290}
C {lab_pin.sym} 1300 -530 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -470 0 1 {name=l134 sig_type=std_logic lab=outp}
C {agarin_res.sym} 1520 -500 0 0 {name=Rln value=290}
C {lab_pin.sym} 1520 -530 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -470 0 1 {name=l136 sig_type=std_logic lab=outn}
C {agarin_cap.sym} 1740 -500 0 0 {name=Clp value=100f}
C {lab_pin.sym} 1740 -530 0 1 {name=l137 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1740 -470 0 1 {name=l138 sig_type=std_logic lab=vss}
C {agarin_cap.sym} 1960 -500 0 0 {name=Cln value=100f}
C {lab_pin.sym} 1960 -530 0 1 {name=l139 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1960 -470 0 1 {name=l140 sig_type=std_logic lab=vss}
T {96-fin pairs: 12 uA a fin with all 16 units on one pair (core 1.16 mA at tt,
pi_operating_point bench), which keeps the tail node up. Loads 290 ohm x 12 ibias
= 0.5 vdd of DC swing at every rscale (0.34 V at tt). Clp/Cln 100 fF with 290 ohm
is a 29 ps time constant: the output edges become near triangles, so the weighted
sum of I and Q moves linearly with the code (INL of either curve at most 3.44 deg
at ss_cold, 3.45 deg at ss_hot, 6.58 deg at ff_cold and 4.94 deg at ff_hot, pi bench
at commit 8430f87).} 1240 -180 0 0 0.22 0.22 {}
T {CML to CMOS and clock buffers} 240 80 0 0 0.3 0.3 {}
C {agarin_cap.sym} 300 260 0 0 {name=Ccp value=20f}
C {lab_pin.sym} 300 230 0 1 {name=l141 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 290 0 1 {name=l142 sig_type=std_logic lab=ap}
C {agarin_res.sym} 460 260 0 0 {name=Rfp value=20k}
C {lab_pin.sym} 460 230 0 1 {name=l143 sig_type=std_logic lab=ap}
C {lab_pin.sym} 460 290 0 1 {name=l144 sig_type=std_logic lab=bp}
C {asap7_pfet.sym} 680 200 0 0 {name=N1pp model=pmos_lvt nfin=3 l=20n spiceprefix=""}
C {lab_pin.sym} 700 170 0 1 {name=l145 sig_type=std_logic lab=bp}
C {lab_pin.sym} 660 200 0 0 {name=l146 sig_type=std_logic lab=ap}
C {lab_pin.sym} 700 230 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 200 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 680 320 0 0 {name=N1pn model=nmos_lvt nfin=2 l=20n spiceprefix=""}
C {lab_pin.sym} 700 290 0 1 {name=l149 sig_type=std_logic lab=bp}
C {lab_pin.sym} 660 320 0 0 {name=l150 sig_type=std_logic lab=ap}
C {lab_pin.sym} 700 350 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 320 0 1 {name=l152 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 900 200 0 0 {name=N2pp model=pmos_lvt nfin=6 l=20n spiceprefix=""}
C {lab_pin.sym} 920 170 0 1 {name=l153 sig_type=std_logic lab=cp}
C {lab_pin.sym} 880 200 0 0 {name=l154 sig_type=std_logic lab=bp}
C {lab_pin.sym} 920 230 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 200 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 900 320 0 0 {name=N2pn model=nmos_lvt nfin=4 l=20n spiceprefix=""}
C {lab_pin.sym} 920 290 0 1 {name=l157 sig_type=std_logic lab=cp}
C {lab_pin.sym} 880 320 0 0 {name=l158 sig_type=std_logic lab=bp}
C {lab_pin.sym} 920 350 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 320 0 1 {name=l160 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1120 200 0 0 {name=N3pp model=pmos_lvt nfin=9 l=20n spiceprefix=""}
C {lab_pin.sym} 1140 170 0 1 {name=l161 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1100 200 0 0 {name=l162 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1140 230 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 200 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1120 320 0 0 {name=N3pn model=nmos_lvt nfin=6 l=20n spiceprefix=""}
C {lab_pin.sym} 1140 290 0 1 {name=l165 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1100 320 0 0 {name=l166 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1140 350 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 320 0 1 {name=l168 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1340 200 0 0 {name=N4pp model=pmos_lvt nfin=18 l=20n spiceprefix=""}
C {lab_pin.sym} 1360 170 0 1 {name=l169 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1320 200 0 0 {name=l170 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1360 230 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 200 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1340 320 0 0 {name=N4pn model=nmos_lvt nfin=12 l=20n spiceprefix=""}
C {lab_pin.sym} 1360 290 0 1 {name=l173 sig_type=std_logic lab=ckp}
C {lab_pin.sym} 1320 320 0 0 {name=l174 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1360 350 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 320 0 1 {name=l176 sig_type=std_logic lab=vss}
C {agarin_cap.sym} 300 680 0 0 {name=Ccn value=20f}
C {lab_pin.sym} 300 650 0 1 {name=l177 sig_type=std_logic lab=outn}
C {lab_pin.sym} 300 710 0 1 {name=l178 sig_type=std_logic lab=an}
C {agarin_res.sym} 460 680 0 0 {name=Rfn value=20k}
C {lab_pin.sym} 460 650 0 1 {name=l179 sig_type=std_logic lab=an}
C {lab_pin.sym} 460 710 0 1 {name=l180 sig_type=std_logic lab=bn}
C {asap7_pfet.sym} 680 620 0 0 {name=N1np model=pmos_lvt nfin=3 l=20n spiceprefix=""}
C {lab_pin.sym} 700 590 0 1 {name=l181 sig_type=std_logic lab=bn}
C {lab_pin.sym} 660 620 0 0 {name=l182 sig_type=std_logic lab=an}
C {lab_pin.sym} 700 650 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 620 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 680 740 0 0 {name=N1nn model=nmos_lvt nfin=2 l=20n spiceprefix=""}
C {lab_pin.sym} 700 710 0 1 {name=l185 sig_type=std_logic lab=bn}
C {lab_pin.sym} 660 740 0 0 {name=l186 sig_type=std_logic lab=an}
C {lab_pin.sym} 700 770 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 740 0 1 {name=l188 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 900 620 0 0 {name=N2np model=pmos_lvt nfin=6 l=20n spiceprefix=""}
C {lab_pin.sym} 920 590 0 1 {name=l189 sig_type=std_logic lab=cn}
C {lab_pin.sym} 880 620 0 0 {name=l190 sig_type=std_logic lab=bn}
C {lab_pin.sym} 920 650 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 620 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 900 740 0 0 {name=N2nn model=nmos_lvt nfin=4 l=20n spiceprefix=""}
C {lab_pin.sym} 920 710 0 1 {name=l193 sig_type=std_logic lab=cn}
C {lab_pin.sym} 880 740 0 0 {name=l194 sig_type=std_logic lab=bn}
C {lab_pin.sym} 920 770 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 740 0 1 {name=l196 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1120 620 0 0 {name=N3np model=pmos_lvt nfin=9 l=20n spiceprefix=""}
C {lab_pin.sym} 1140 590 0 1 {name=l197 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1100 620 0 0 {name=l198 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1140 650 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 620 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1120 740 0 0 {name=N3nn model=nmos_lvt nfin=6 l=20n spiceprefix=""}
C {lab_pin.sym} 1140 710 0 1 {name=l201 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1100 740 0 0 {name=l202 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1140 770 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 740 0 1 {name=l204 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1340 620 0 0 {name=N4np model=pmos_lvt nfin=18 l=20n spiceprefix=""}
C {lab_pin.sym} 1360 590 0 1 {name=l205 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1320 620 0 0 {name=l206 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1360 650 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 620 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1340 740 0 0 {name=N4nn model=nmos_lvt nfin=12 l=20n spiceprefix=""}
C {lab_pin.sym} 1360 710 0 1 {name=l209 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1320 740 0 0 {name=l210 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1360 770 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 740 0 1 {name=l212 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1600 200 0 0 {name=Nxpp model=pmos_lvt nfin=1 l=20n spiceprefix=""}
C {lab_pin.sym} 1620 170 0 1 {name=l213 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1580 200 0 0 {name=l214 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1620 230 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 200 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1600 320 0 0 {name=Nxpn model=nmos_lvt nfin=1 l=20n spiceprefix=""}
C {lab_pin.sym} 1620 290 0 1 {name=l217 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1580 320 0 0 {name=l218 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1620 350 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 320 0 1 {name=l220 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1600 620 0 0 {name=Nxnp model=pmos_lvt nfin=1 l=20n spiceprefix=""}
C {lab_pin.sym} 1620 590 0 1 {name=l221 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1580 620 0 0 {name=l222 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1620 650 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 620 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 1600 740 0 0 {name=Nxnn model=nmos_lvt nfin=1 l=20n spiceprefix=""}
C {lab_pin.sym} 1620 710 0 1 {name=l225 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1580 740 0 0 {name=l226 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1620 770 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 740 0 1 {name=l228 sig_type=std_logic lab=vss}
T {Cc 20 fF and Rf 20 kohm self-bias the first inverter at its trip point,
so the clock duty cycle does not follow the CML common mode (ckn rises
62.5 ps after ckp at tt, ss and ff). The 1-fin cross-coupled pair holds
ckp and ckn complementary. Buffers taper by about 2 to the 12n + 18p
output stage, sized for a slicer clk and a divider input, 0.11 mA at tt.} 240 1040 0 0 0.22 0.22 {}
