v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {agarin_ctle_small} 60 -560 0 0 0.5 0.5 {}
C {ipin.sym} 100 -480 0 0 {name=p1 lab=inp}
C {ipin.sym} 100 -440 0 0 {name=p2 lab=inn}
C {opin.sym} 100 -400 0 0 {name=p3 lab=outp}
C {opin.sym} 100 -360 0 0 {name=p4 lab=outn}
C {ipin.sym} 100 -320 0 0 {name=p5 lab=ibias}
C {iopin.sym} 100 -280 0 0 {name=p6 lab=vdd}
C {iopin.sym} 100 -240 0 0 {name=p7 lab=vss}
C {agarin_res.sym} 400 -300 0 0 {name=R1 value=780}
C {lab_pin.sym} 400 -330 0 1 {name=l_R1_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -270 0 1 {name=l_R1_M sig_type=std_logic lab=outn}
C {agarin_res.sym} 800 -300 0 0 {name=R2 value=780}
C {lab_pin.sym} 800 -330 0 1 {name=l_R2_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -270 0 1 {name=l_R2_M sig_type=std_logic lab=outp}
C {agarin_res.sym} 600 -200 0 0 {name=R5 value=2k}
C {lab_pin.sym} 600 -230 0 1 {name=l_R5_P sig_type=std_logic lab=outp}
C {lab_pin.sym} 600 -170 0 1 {name=l_R5_M sig_type=std_logic lab=outn}
C {asap7_nfet.sym} 380 -100 0 0 {name=N1 model=nmos_slvt nfin=300 l=20n spiceprefix=""}
C {lab_pin.sym} 400 -130 0 1 {name=l_N1_d sig_type=std_logic lab=outn}
C {lab_pin.sym} 360 -100 0 0 {name=l_N1_g sig_type=std_logic lab=inp}
C {lab_pin.sym} 400 -70 0 1 {name=l_N1_s sig_type=std_logic lab=sp}
C {lab_pin.sym} 400 -100 0 1 {name=l_N1_b sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 780 -100 0 0 {name=N2 model=nmos_slvt nfin=300 l=20n spiceprefix=""}
C {lab_pin.sym} 800 -130 0 1 {name=l_N2_d sig_type=std_logic lab=outp}
C {lab_pin.sym} 760 -100 0 0 {name=l_N2_g sig_type=std_logic lab=inn}
C {lab_pin.sym} 800 -70 0 1 {name=l_N2_s sig_type=std_logic lab=sn}
C {lab_pin.sym} 800 -100 0 1 {name=l_N2_b sig_type=std_logic lab=vss}
C {agarin_res.sym} 600 60 0 0 {name=R3 value=1100}
C {lab_pin.sym} 600 30 0 1 {name=l_R3_P sig_type=std_logic lab=sp}
C {lab_pin.sym} 600 90 0 1 {name=l_R3_M sig_type=std_logic lab=sn}
C {agarin_cap.sym} 700 60 0 0 {name=C1 value=75f}
C {lab_pin.sym} 700 30 0 1 {name=l_C1_p sig_type=std_logic lab=sp}
C {lab_pin.sym} 700 90 0 1 {name=l_C1_m sig_type=std_logic lab=sn}
C {asap7_nfet.sym} 380 250 0 0 {name=N3 model=nmos_lvt nfin=1000 l=20n spiceprefix=""}
C {lab_pin.sym} 400 220 0 1 {name=l_N3_d sig_type=std_logic lab=sp}
C {lab_pin.sym} 360 250 0 0 {name=l_N3_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 400 280 0 1 {name=l_N3_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 250 0 1 {name=l_N3_b sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 780 250 0 0 {name=N4 model=nmos_lvt nfin=1000 l=20n spiceprefix=""}
C {lab_pin.sym} 800 220 0 1 {name=l_N4_d sig_type=std_logic lab=sn}
C {lab_pin.sym} 760 250 0 0 {name=l_N4_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 800 280 0 1 {name=l_N4_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 250 0 1 {name=l_N4_b sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1100 250 0 0 {name=N5 model=nmos_lvt nfin=400 l=20n spiceprefix=""}
C {lab_pin.sym} 1120 220 0 1 {name=l_N5_d sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1080 250 0 0 {name=l_N5_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1120 280 0 1 {name=l_N5_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 250 0 1 {name=l_N5_b sig_type=std_logic lab=vss}
T {agarin_ctle at half width: every device and conductance halved, so the current density, the output common mode,} 1300 -310 0 0 0.25 0.25 {}
T {the dc gain and the zero stay, and the input capacitance halves. The slicer load does not halve, so the output pole drops.} 1300 -280 0 0 0.25 0.25 {}
T {N5 stays at 400 fins, so the tails mirror the diode at 2.5x, half the current of agarin_ctle (0.25 mA a side at tt).} 1300 -250 0 0 0.25 0.25 {}
