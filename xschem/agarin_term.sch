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
C {agarin_ind.sym} 400 -200 0 0 {name=L1 value=460p}
C {lab_pin.sym} 400 -230 0 1 {name=l_L1_P sig_type=std_logic lab=padp}
C {lab_pin.sym} 400 -170 0 1 {name=l_L1_M sig_type=std_logic lab=coilp}
C {agarin_res.sym} 400 -60 0 0 {name=R5 value=2}
C {lab_pin.sym} 400 -90 0 1 {name=l_R5_P sig_type=std_logic lab=coilp}
C {lab_pin.sym} 400 -30 0 1 {name=l_R5_M sig_type=std_logic lab=termp}
C {agarin_res.sym} 400 80 0 0 {name=R1 value=48}
C {lab_pin.sym} 400 50 0 1 {name=l_R1_P sig_type=std_logic lab=termp}
C {lab_pin.sym} 400 110 0 1 {name=l_R1_M sig_type=std_logic lab=vcm}
C {agarin_cap.sym} 250 -200 0 0 {name=C2 value=7.5f}
C {lab_pin.sym} 250 -230 0 1 {name=l_C2_p sig_type=std_logic lab=padp}
C {lab_pin.sym} 250 -170 0 1 {name=l_C2_m sig_type=std_logic lab=vss}
C {agarin_cap.sym} 550 -200 0 0 {name=C3 value=7.5f}
C {lab_pin.sym} 550 -230 0 1 {name=l_C3_p sig_type=std_logic lab=coilp}
C {lab_pin.sym} 550 -170 0 1 {name=l_C3_m sig_type=std_logic lab=vss}
C {agarin_ind.sym} 800 -200 0 0 {name=L2 value=460p}
C {lab_pin.sym} 800 -230 0 1 {name=l_L2_P sig_type=std_logic lab=padn}
C {lab_pin.sym} 800 -170 0 1 {name=l_L2_M sig_type=std_logic lab=coiln}
C {agarin_res.sym} 800 -60 0 0 {name=R6 value=2}
C {lab_pin.sym} 800 -90 0 1 {name=l_R6_P sig_type=std_logic lab=coiln}
C {lab_pin.sym} 800 -30 0 1 {name=l_R6_M sig_type=std_logic lab=termn}
C {agarin_res.sym} 800 80 0 0 {name=R2 value=48}
C {lab_pin.sym} 800 50 0 1 {name=l_R2_P sig_type=std_logic lab=termn}
C {lab_pin.sym} 800 110 0 1 {name=l_R2_M sig_type=std_logic lab=vcm}
C {agarin_cap.sym} 650 -200 0 0 {name=C4 value=7.5f}
C {lab_pin.sym} 650 -230 0 1 {name=l_C4_p sig_type=std_logic lab=padn}
C {lab_pin.sym} 650 -170 0 1 {name=l_C4_m sig_type=std_logic lab=vss}
C {agarin_cap.sym} 950 -200 0 0 {name=C5 value=7.5f}
C {lab_pin.sym} 950 -230 0 1 {name=l_C5_p sig_type=std_logic lab=coiln}
C {lab_pin.sym} 950 -170 0 1 {name=l_C5_m sig_type=std_logic lab=vss}
C {agarin_res.sym} 1100 -100 0 0 {name=R3 value=9k}
C {lab_pin.sym} 1100 -130 0 1 {name=l_R3_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 -70 0 1 {name=l_R3_M sig_type=std_logic lab=vcm}
C {agarin_res.sym} 1100 100 0 0 {name=R4 value=21k}
C {lab_pin.sym} 1100 70 0 1 {name=l_R4_P sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1100 130 0 1 {name=l_R4_M sig_type=std_logic lab=vss}
C {agarin_cap.sym} 1250 100 0 0 {name=C1 value=2p}
C {lab_pin.sym} 1250 70 0 1 {name=l_C1_p sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1250 130 0 1 {name=l_C1_m sig_type=std_logic lab=vss}
T {L1, L2: series coil a line, 460 pH. Z0^2 C with C = 230 fF (200 fF pad, 26 fF ctle input, 7.5 fF of the coil at tt)} 1400 -240 0 0 0.25 0.25 {}
T {gives 575 pH; the rl study's sweep over 0.8 to 1.25 of 460 pH puts the best worst-case of the band at 0.8 Z0^2 C.} 1400 -210 0 0 0.25 0.25 {}
T {With the pad it is a constant-k section of sqrt(L/C) = 45 ohm and cutoff 1/(pi sqrt(LC)) = 31 GHz.} 1400 -180 0 0 0.25 0.25 {}
T {The coil's own spread of 0.9 to 1.1 is not a corner parameter; the return-loss study runs both ends.} 1400 -150 0 0 0.25 0.25 {}
T {C2 to C5: 15 fF a coil to the substrate, assumed and split between its ends} 1400 -110 0 0 0.25 0.25 {}
T {R5, R6: 2 ohm of coil resistance (Q about 12 at 8 GHz, assumed), so R1, R2 drop to 48 ohm} 1400 -70 0 0 0.25 0.25 {}
T {R3, R4: 9k over 21k puts vcm at 0.70 vdd for 23 uA (bias_op, tt)} 1400 40 0 0 0.25 0.25 {}
T {C1: 2 pF holds vcm against the common-mode kick of the ctle input pair} 1400 80 0 0 0.25 0.25 {}
