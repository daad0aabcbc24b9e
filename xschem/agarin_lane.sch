v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {agarin_term.sym} 0 0 0 0 {name=xterm}
C {lab_pin.sym} 100 -40 0 1 {name=l1 lab=padp}
C {lab_pin.sym} 100 0 0 1 {name=l2 lab=padn}
C {lab_pin.sym} 100 40 0 1 {name=l3 lab=vcm}
C {lab_pin.sym} 0 -100 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 0 100 0 1 {name=l5 lab=vss}
C {agarin_bias.sym} 0 400 0 0 {name=xbias}
C {lab_pin.sym} 100 360 0 1 {name=l6 lab=ibias_ctle}
C {lab_pin.sym} 100 400 0 1 {name=l7 lab=ibias_pid}
C {lab_pin.sym} 100 440 0 1 {name=l8 lab=ibias_pie}
C {lab_pin.sym} 0 300 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 100 480 0 1 {name=l131 lab=ibias_ckb}
C {lab_pin.sym} 0 540 0 1 {name=l10 lab=vss}
C {agarin_ctle.sym} 400 0 0 0 {name=xctle}
C {lab_pin.sym} 300 -40 0 0 {name=l11 lab=padp}
C {lab_pin.sym} 300 0 0 0 {name=l12 lab=padn}
C {lab_pin.sym} 500 -40 0 1 {name=l13 lab=slp}
C {lab_pin.sym} 500 0 0 1 {name=l14 lab=sln}
C {lab_pin.sym} 300 40 0 0 {name=l15 lab=ibias_ctle}
C {lab_pin.sym} 400 -100 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 400 100 0 1 {name=l17 lab=vss}
C {agarin_ckbuf.sym} -500 1200 0 0 {name=xckbuf}
C {lab_pin.sym} -600 1140 0 0 {name=l132 lab=ckip}
C {lab_pin.sym} -600 1160 0 0 {name=l133 lab=ckin}
C {lab_pin.sym} -600 1180 0 0 {name=l134 lab=ckqp}
C {lab_pin.sym} -600 1200 0 0 {name=l135 lab=ckqn}
C {lab_pin.sym} -600 1240 0 0 {name=l136 lab=ibias_ckb}
C {lab_pin.sym} -400 1140 0 1 {name=l137 lab=bufip}
C {lab_pin.sym} -400 1160 0 1 {name=l138 lab=bufin}
C {lab_pin.sym} -400 1180 0 1 {name=l139 lab=bufqp}
C {lab_pin.sym} -400 1200 0 1 {name=l140 lab=bufqn}
C {lab_pin.sym} -500 1080 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} -500 1320 0 1 {name=l142 lab=vss}
T {clock buffer: the bench quadrature clocks reach both interpolators through it} -640 1040 0 0 0.25 0.25 {}
C {agarin_pi.sym} 0 900 0 0 {name=xpid}
C {lab_pin.sym} -100 820 0 0 {name=l18 lab=bufip}
C {lab_pin.sym} -100 840 0 0 {name=l19 lab=bufin}
C {lab_pin.sym} -100 860 0 0 {name=l20 lab=bufqp}
C {lab_pin.sym} -100 880 0 0 {name=l21 lab=bufqn}
C {lab_pin.sym} -100 900 0 0 {name=l22 lab=wd[15:0]}
C {lab_pin.sym} -100 920 0 0 {name=l23 lab=sid}
C {lab_pin.sym} -100 940 0 0 {name=l24 lab=sqd}
C {lab_pin.sym} -100 960 0 0 {name=l25 lab=ibias_pid}
C {lab_pin.sym} 100 880 0 1 {name=l26 lab=ckd}
C {lab_pin.sym} 100 920 0 1 {name=l27 lab=ckdb}
C {lab_pin.sym} 0 780 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 0 1020 0 1 {name=l29 lab=vss}
T {data interpolator: ckd rises at the edge code plus the data offset} -100 750 0 0 0.25 0.25 {}
C {agarin_pi.sym} 0 1500 0 0 {name=xpie}
C {lab_pin.sym} -100 1420 0 0 {name=l30 lab=bufip}
C {lab_pin.sym} -100 1440 0 0 {name=l31 lab=bufin}
C {lab_pin.sym} -100 1460 0 0 {name=l32 lab=bufqp}
C {lab_pin.sym} -100 1480 0 0 {name=l33 lab=bufqn}
C {lab_pin.sym} -100 1500 0 0 {name=l34 lab=we[15:0]}
C {lab_pin.sym} -100 1520 0 0 {name=l35 lab=sie}
C {lab_pin.sym} -100 1540 0 0 {name=l36 lab=sqe}
C {lab_pin.sym} -100 1560 0 0 {name=l37 lab=ibias_pie}
C {lab_pin.sym} 100 1480 0 1 {name=l38 lab=cke}
C {lab_pin.sym} 100 1520 0 1 {name=l39 lab=ckeb}
C {lab_pin.sym} 0 1380 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 0 1620 0 1 {name=l41 lab=vss}
T {edge interpolator: locked to the data transitions} -100 1350 0 0 0.25 0.25 {}
C {agarin_slicer.sym} 800 -200 0 0 {name=xsd0}
C {lab_pin.sym} 720 -240 0 0 {name=l42 lab=slp}
C {lab_pin.sym} 720 -220 0 0 {name=l43 lab=sln}
C {lab_pin.sym} 720 -180 0 0 {name=l44 lab=ckd}
C {lab_pin.sym} 880 -220 0 1 {name=l45 lab=d0}
C {lab_pin.sym} 880 -180 0 1 {name=l46 lab=d0b}
C {lab_pin.sym} 800 -280 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 800 -120 0 1 {name=l48 lab=vss}
T {D0 fires on ckd rise} 700 -350 0 0 0.25 0.25 {}
C {agarin_slicer.sym} 800 100 0 0 {name=xse90}
C {lab_pin.sym} 720 60 0 0 {name=l49 lab=slp}
C {lab_pin.sym} 720 80 0 0 {name=l50 lab=sln}
C {lab_pin.sym} 720 120 0 0 {name=l51 lab=ckeb}
C {lab_pin.sym} 880 80 0 1 {name=l52 lab=e90}
C {lab_pin.sym} 880 120 0 1 {name=l53 lab=e90b}
C {lab_pin.sym} 800 20 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 800 180 0 1 {name=l55 lab=vss}
T {E90 fires on cke fall} 700 -50 0 0 0.25 0.25 {}
C {agarin_slicer.sym} 800 400 0 0 {name=xsd180}
C {lab_pin.sym} 720 360 0 0 {name=l56 lab=slp}
C {lab_pin.sym} 720 380 0 0 {name=l57 lab=sln}
C {lab_pin.sym} 720 420 0 0 {name=l58 lab=ckdb}
C {lab_pin.sym} 880 380 0 1 {name=l59 lab=d180}
C {lab_pin.sym} 880 420 0 1 {name=l60 lab=d180b}
C {lab_pin.sym} 800 320 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 800 480 0 1 {name=l62 lab=vss}
T {D180 fires on ckd fall} 700 250 0 0 0.25 0.25 {}
C {agarin_slicer.sym} 800 700 0 0 {name=xse270}
C {lab_pin.sym} 720 660 0 0 {name=l63 lab=slp}
C {lab_pin.sym} 720 680 0 0 {name=l64 lab=sln}
C {lab_pin.sym} 720 720 0 0 {name=l65 lab=cke}
C {lab_pin.sym} 880 680 0 1 {name=l66 lab=e270}
C {lab_pin.sym} 880 720 0 1 {name=l67 lab=e270b}
C {lab_pin.sym} 800 620 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 800 780 0 1 {name=l69 lab=vss}
T {E270 fires on cke rise} 700 550 0 0 0.25 0.25 {}
C {agarin_div.sym} 800 1100 0 0 {name=xdiv}
C {lab_pin.sym} 700 1100 0 0 {name=l70 lab=ckd}
C {lab_pin.sym} 700 1120 0 0 {name=l71 lab=ckdb}
C {lab_pin.sym} 900 1100 0 1 {name=l72 lab=ck4i}
C {lab_pin.sym} 900 1120 0 1 {name=l73 lab=ck4ib}
C {lab_pin.sym} 900 1140 0 1 {name=l74 lab=ck4q}
C {lab_pin.sym} 900 1160 0 1 {name=l75 lab=ck4qb}
C {lab_pin.sym} 900 1180 0 1 {name=l76 lab=ck2}
C {lab_pin.sym} 900 1200 0 1 {name=l77 lab=ck2b}
C {lab_pin.sym} 700 1140 0 0 {name=l78 lab=rstb}
C {lab_pin.sym} 900 1220 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 900 1240 0 1 {name=l80 lab=vss}
C {agarin_ediv.sym} 800 1500 0 0 {name=xediv}
C {lab_pin.sym} 700 1500 0 0 {name=l201 lab=cke}
C {lab_pin.sym} 700 1520 0 0 {name=l202 lab=ckeb}
C {lab_pin.sym} 700 1540 0 0 {name=l203 lab=ck4i}
C {lab_pin.sym} 700 1560 0 0 {name=l204 lab=ck4ib}
C {lab_pin.sym} 900 1500 0 1 {name=l205 lab=ck4e}
C {lab_pin.sym} 900 1520 0 1 {name=l206 lab=ck4eb}
C {lab_pin.sym} 900 1540 0 1 {name=l207 lab=ck4eq}
C {lab_pin.sym} 900 1560 0 1 {name=l208 lab=ck4eqb}
C {lab_pin.sym} 900 1580 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 900 1600 0 1 {name=l210 lab=vss}
T {edge divider: the data divider's ck4i and ck4ib retimed on cke, so the edge captures move with the edge clock and only the 2 GHz rank sees the data offset} 700 1440 0 0 0.25 0.25 {}
C {agarin_demux.sym} 1300 -200 0 0 {name=xdmd0}
C {lab_pin.sym} 1200 -200 0 0 {name=l81 lab=d0}
C {lab_pin.sym} 1200 -180 0 0 {name=l82 lab=ck4qb}
C {lab_pin.sym} 1200 -160 0 0 {name=l83 lab=ck4q}
C {lab_pin.sym} 1200 -140 0 0 {name=l84 lab=ck2}
C {lab_pin.sym} 1200 -120 0 0 {name=l85 lab=ck2b}
C {lab_pin.sym} 1400 -200 0 1 {name=l86 lab=q[3:0]}
C {lab_pin.sym} 1400 -180 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1400 -160 0 1 {name=l88 lab=vss}
T {D0 captured on ck4q and ck4qb rise, the phases from ckd fall} 1200 -350 0 0 0.25 0.25 {}
C {agarin_demux.sym} 1300 100 0 0 {name=xdme90}
C {lab_pin.sym} 1200 100 0 0 {name=l89 lab=e90}
C {lab_pin.sym} 1200 120 0 0 {name=l90 lab=ck4e}
C {lab_pin.sym} 1200 140 0 0 {name=l91 lab=ck4eb}
C {lab_pin.sym} 1200 160 0 0 {name=l92 lab=ck2}
C {lab_pin.sym} 1200 180 0 0 {name=l93 lab=ck2b}
C {lab_pin.sym} 1400 100 0 1 {name=l94 lab=q[7:4]}
C {lab_pin.sym} 1400 120 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1400 140 0 1 {name=l96 lab=vss}
T {E90 captured on ck4eb and ck4e rise, the phases from cke rise, so its window does not move with the data offset} 1200 -50 0 0 0.25 0.25 {}
C {agarin_demux.sym} 1300 400 0 0 {name=xdmd180}
C {lab_pin.sym} 1200 400 0 0 {name=l97 lab=d180}
C {lab_pin.sym} 1200 420 0 0 {name=l98 lab=ck4i}
C {lab_pin.sym} 1200 440 0 0 {name=l99 lab=ck4ib}
C {lab_pin.sym} 1200 460 0 0 {name=l100 lab=ck2}
C {lab_pin.sym} 1200 480 0 0 {name=l101 lab=ck2b}
C {lab_pin.sym} 1400 400 0 1 {name=l102 lab=q[11:8]}
C {lab_pin.sym} 1400 420 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1400 440 0 1 {name=l104 lab=vss}
T {D180 captured on ck4ib and ck4i rise, the phases from ckd rise} 1200 250 0 0 0.25 0.25 {}
C {agarin_demux.sym} 1300 700 0 0 {name=xdme270}
C {lab_pin.sym} 1200 700 0 0 {name=l105 lab=e270}
C {lab_pin.sym} 1200 720 0 0 {name=l106 lab=ck4eqb}
C {lab_pin.sym} 1200 740 0 0 {name=l107 lab=ck4eq}
C {lab_pin.sym} 1200 760 0 0 {name=l108 lab=ck2}
C {lab_pin.sym} 1200 780 0 0 {name=l109 lab=ck2b}
C {lab_pin.sym} 1400 700 0 1 {name=l110 lab=q[15:12]}
C {lab_pin.sym} 1400 720 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1400 740 0 1 {name=l112 lab=vss}
T {E270 captured on ck4eqb and ck4eq rise, the phases from cke fall; ck4 = ck4eqb keeps the ck2 rank clear of its first-rank change} 1200 550 0 0 0.25 0.25 {}
C {iopin.sym} -400 -400 0 0 {name=p113 lab=padp}
C {iopin.sym} -400 -370 0 0 {name=p114 lab=padn}
C {ipin.sym} -400 -340 0 0 {name=p115 lab=ckip}
C {ipin.sym} -400 -310 0 0 {name=p116 lab=ckin}
C {ipin.sym} -400 -280 0 0 {name=p117 lab=ckqp}
C {ipin.sym} -400 -250 0 0 {name=p118 lab=ckqn}
C {ipin.sym} -400 -220 0 0 {name=p119 lab=wd[15:0]}
C {ipin.sym} -400 -190 0 0 {name=p120 lab=sid}
C {ipin.sym} -400 -160 0 0 {name=p121 lab=sqd}
C {ipin.sym} -400 -130 0 0 {name=p122 lab=we[15:0]}
C {ipin.sym} -400 -100 0 0 {name=p123 lab=sie}
C {ipin.sym} -400 -70 0 0 {name=p124 lab=sqe}
C {ipin.sym} -400 -40 0 0 {name=p125 lab=rstb}
C {opin.sym} -400 -10 0 0 {name=p126 lab=q[15:0]}
C {opin.sym} -400 20 0 0 {name=p127 lab=ck2}
C {opin.sym} -400 50 0 0 {name=p128 lab=ck2b}
C {iopin.sym} -400 80 0 0 {name=p129 lab=vdd}
C {iopin.sym} -400 110 0 0 {name=p130 lab=vss}
T {the lane top only places the blocks; the capture phases follow the capture table of the datasheet} -400 -500 0 0 0.3 0.3 {}
