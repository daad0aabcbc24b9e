v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {agarin_term} 60 -560 0 0 0.5 0.5 {}
C {iopin.sym} 100 -480 0 0 {name=p1 lab=padp}
C {iopin.sym} 100 -440 0 0 {name=p2 lab=padn}
C {opin.sym} 100 -400 0 0 {name=p3 lab=vcm}
C {iopin.sym} 100 -360 0 0 {name=p4 lab=vdd}
C {iopin.sym} 100 -320 0 0 {name=p5 lab=vss}
C {agarin_res.sym} 400 0 0 0 {name=R1 value=50}
C {lab_pin.sym} 400 -30 0 1 {name=l_R1_P sig_type=std_logic lab=padp}
C {lab_pin.sym} 400 30 0 1 {name=l_R1_M sig_type=std_logic lab=vcm}
C {agarin_res.sym} 600 0 0 0 {name=R2 value=50}
C {lab_pin.sym} 600 -30 0 1 {name=l_R2_P sig_type=std_logic lab=padn}
C {lab_pin.sym} 600 30 0 1 {name=l_R2_M sig_type=std_logic lab=vcm}
C {agarin_res.sym} 900 -100 0 0 {name=R3 value=9k}
C {lab_pin.sym} 900 -130 0 1 {name=l_R3_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -70 0 1 {name=l_R3_M sig_type=std_logic lab=vcm}
C {agarin_res.sym} 900 100 0 0 {name=R4 value=21k}
C {lab_pin.sym} 900 70 0 1 {name=l_R4_P sig_type=std_logic lab=vcm}
C {lab_pin.sym} 900 130 0 1 {name=l_R4_M sig_type=std_logic lab=vss}
C {agarin_cap.sym} 1100 100 0 0 {name=C1 value=2p}
C {lab_pin.sym} 1100 70 0 1 {name=l_C1_p sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1100 130 0 1 {name=l_C1_m sig_type=std_logic lab=vss}
T {R1, R2: 50 ohm a side to vcm; nothing else in the block loads the pads} 1300 -40 0 0 0.25 0.25 {}
T {R3, R4: 9k over 21k puts vcm at 0.70 vdd for 23 uA (bias_op, tt)} 1300 0 0 0 0.25 0.25 {}
T {C1: 2 pF holds vcm against the common-mode kick of the ctle input pair} 1300 40 0 0 0.25 0.25 {}
