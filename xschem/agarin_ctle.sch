v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {agarin_ctle} 60 -560 0 0 0.5 0.5 {}
C {ipin.sym} 100 -480 0 0 {name=p1 lab=inp}
C {ipin.sym} 100 -440 0 0 {name=p2 lab=inn}
C {opin.sym} 100 -400 0 0 {name=p3 lab=outp}
C {opin.sym} 100 -360 0 0 {name=p4 lab=outn}
C {ipin.sym} 100 -320 0 0 {name=p5 lab=ibias}
C {iopin.sym} 100 -280 0 0 {name=p6 lab=vdd}
C {iopin.sym} 100 -240 0 0 {name=p7 lab=vss}
C {agarin_res.sym} 400 -300 0 0 {name=R1 value=390}
C {lab_pin.sym} 400 -330 0 1 {name=l_R1_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -270 0 1 {name=l_R1_M sig_type=std_logic lab=outn}
C {agarin_res.sym} 800 -300 0 0 {name=R2 value=390}
C {lab_pin.sym} 800 -330 0 1 {name=l_R2_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -270 0 1 {name=l_R2_M sig_type=std_logic lab=outp}
C {agarin_res.sym} 600 -200 0 0 {name=R5 value=1k}
C {lab_pin.sym} 600 -230 0 1 {name=l_R5_P sig_type=std_logic lab=outp}
C {lab_pin.sym} 600 -170 0 1 {name=l_R5_M sig_type=std_logic lab=outn}
C {asap7_nfet.sym} 380 -100 0 0 {name=N1 model=nmos_slvt nfin=600 l=20n spiceprefix=""}
C {lab_pin.sym} 400 -130 0 1 {name=l_N1_d sig_type=std_logic lab=outn}
C {lab_pin.sym} 360 -100 0 0 {name=l_N1_g sig_type=std_logic lab=inp}
C {lab_pin.sym} 400 -70 0 1 {name=l_N1_s sig_type=std_logic lab=sp}
C {lab_pin.sym} 400 -100 0 1 {name=l_N1_b sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 780 -100 0 0 {name=N2 model=nmos_slvt nfin=600 l=20n spiceprefix=""}
C {lab_pin.sym} 800 -130 0 1 {name=l_N2_d sig_type=std_logic lab=outp}
C {lab_pin.sym} 760 -100 0 0 {name=l_N2_g sig_type=std_logic lab=inn}
C {lab_pin.sym} 800 -70 0 1 {name=l_N2_s sig_type=std_logic lab=sn}
C {lab_pin.sym} 800 -100 0 1 {name=l_N2_b sig_type=std_logic lab=vss}
C {agarin_res.sym} 600 60 0 0 {name=R3 value=550}
C {lab_pin.sym} 600 30 0 1 {name=l_R3_P sig_type=std_logic lab=sp}
C {lab_pin.sym} 600 90 0 1 {name=l_R3_M sig_type=std_logic lab=sn}
C {agarin_cap.sym} 700 60 0 0 {name=C1 value=150f}
C {lab_pin.sym} 700 30 0 1 {name=l_C1_p sig_type=std_logic lab=sp}
C {lab_pin.sym} 700 90 0 1 {name=l_C1_m sig_type=std_logic lab=sn}
C {asap7_nfet.sym} 380 250 0 0 {name=N3 model=nmos_lvt nfin=2000 l=20n spiceprefix=""}
C {lab_pin.sym} 400 220 0 1 {name=l_N3_d sig_type=std_logic lab=mid_n3}
C {lab_pin.sym} 360 250 0 0 {name=l_N3_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 400 280 0 1 {name=l_N3_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 250 0 1 {name=l_N3_b sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 380 950 0 0 {name=N6 model=nmos_lvt nfin=2000 l=20n spiceprefix=""}
C {lab_pin.sym} 400 920 0 1 {name=l_N6_d sig_type=std_logic lab=sp}
C {lab_pin.sym} 360 950 0 0 {name=l_N6_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 400 980 0 1 {name=l_N6_s sig_type=std_logic lab=mid_n3}
C {lab_pin.sym} 400 950 0 1 {name=l_N6_b sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 780 250 0 0 {name=N4 model=nmos_lvt nfin=2000 l=20n spiceprefix=""}
C {lab_pin.sym} 800 220 0 1 {name=l_N4_d sig_type=std_logic lab=mid_n4}
C {lab_pin.sym} 760 250 0 0 {name=l_N4_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 800 280 0 1 {name=l_N4_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 250 0 1 {name=l_N4_b sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 780 950 0 0 {name=N7 model=nmos_lvt nfin=2000 l=20n spiceprefix=""}
C {lab_pin.sym} 800 920 0 1 {name=l_N7_d sig_type=std_logic lab=sn}
C {lab_pin.sym} 760 950 0 0 {name=l_N7_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 800 980 0 1 {name=l_N7_s sig_type=std_logic lab=mid_n4}
C {lab_pin.sym} 800 950 0 1 {name=l_N7_b sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1100 250 0 0 {name=N5 model=nmos_lvt nfin=378 l=20n spiceprefix=""}
C {lab_pin.sym} 1120 220 0 1 {name=l_N5_d sig_type=std_logic lab=mid_n5}
C {lab_pin.sym} 1080 250 0 0 {name=l_N5_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1120 280 0 1 {name=l_N5_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 250 0 1 {name=l_N5_b sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 1100 950 0 0 {name=N8 model=nmos_lvt nfin=378 l=20n spiceprefix=""}
C {lab_pin.sym} 1120 920 0 1 {name=l_N8_d sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1080 950 0 0 {name=l_N8_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1120 980 0 1 {name=l_N8_s sig_type=std_logic lab=mid_n5}
C {lab_pin.sym} 1120 950 0 1 {name=l_N8_b sig_type=std_logic lab=vss}
T {R1, R2: 390 ohm, so the output common mode is 0.463 to 0.512 V over the five corners and 0.455 to 0.518 V over the crossed corners (ctle_ac)} 1300 -310 0 0 0.25 0.25 {}
T {R5: 1k shunt between the outputs lowers the dc gain and the Miller capacitance (27 against 37 fF),} 1300 -220 0 0 0.25 0.25 {}
T {and keeps the pair out of triode at full swing (tail headroom 56 against 32 mV without it at ss_cold, with single-device tails)} 1300 -190 0 0 0.25 0.25 {}
T {N1, N2: 600 fins slvt near weak inversion, for the lowest Vgs at the 0.47 V input common mode;} 1300 -110 0 0 0.25 0.25 {}
T {input 27 fF a line at 8 GHz (ctle_ac, ss_cold), so the pad return loss keeps its 10 dB} 1300 -80 0 0 0.25 0.25 {}
T {R3, C1: 550 ohm with 150 fF gives the zero at 1.9 GHz and 9.8 dB of peaking at 8 GHz (ctle_ac, tt);} 1300 40 0 0 0.25 0.25 {}
T {Rs stops where the low source would pull the tail out of saturation on long runs} 1300 70 0 0 0.25 0.25 {}
T {N3/N6, N4/N7: two 2000-fin lvt devices in series a side, for the output resistance of a longer device, so the tail current follows the diode when the tails sit higher than it does (crossed corners); 0.54 mA a side at tt, vdsat 63 mV at ss_cold} 1300 220 0 0 0.25 0.25 {}
T {Upper tail devices N6, N7 over the lane's running words: Vds at least 103 mV and 44 mV above their own vdsat at ss_cold, 123 and 34 mV at ss_hot, 142 and 71 mV at tt (lane bench, commit 1ccad62). With single-device tails it was 73 mV over PRBS7 through the channel (frontend, 178 UI),} 1300 250 0 0 0.25 0.25 {}
T {125 mV of Vds after a 40-UI run. The pad common mode must come from agarin_term alone: a deck-wide rshunt of 10 Mohm} 1300 280 0 0 0.25 0.25 {}
T {pulls it through the channel's nodes to 0.26 V at ss_cold and leaves the tail 5 mV} 1300 310 0 0 0.25 0.25 {}
T {N6, N7, N8: upper devices of the tail and diode stacks} 1300 950 0 0 0.25 0.25 {}
T {N5/N8: two 378-fin devices in series like the tails, gates on the top drain; the ratio of 5.29 centres the output common mode in 0.45 to 0.52 V over the crossed corners} 1300 340 0 0 0.25 0.25 {}
