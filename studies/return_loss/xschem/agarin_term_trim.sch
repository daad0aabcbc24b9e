v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {agarin_term_trim} 60 -560 0 0 0.5 0.5 {}
C {iopin.sym} 100 -480 0 0 {name=p1 lab=padp}
C {iopin.sym} 100 -440 0 0 {name=p2 lab=padn}
C {opin.sym} 100 -400 0 0 {name=p3 lab=vcm}
C {ipin.sym} 100 -360 0 0 {name=p4 lab=trimb0}
C {ipin.sym} 100 -320 0 0 {name=p5 lab=trimb1}
C {ipin.sym} 100 -280 0 0 {name=p6 lab=trimb2}
C {ipin.sym} 100 -240 0 0 {name=p7 lab=trimb3}
C {iopin.sym} 100 -200 0 0 {name=p8 lab=vdd}
C {iopin.sym} 100 -160 0 0 {name=p9 lab=vss}
C {agarin_res.sym} 300 0 0 0 {name=R1 value=60}
C {lab_pin.sym} 300 -30 0 1 {name=l_R1_P sig_type=std_logic lab=padp}
C {lab_pin.sym} 300 30 0 1 {name=l_R1_M sig_type=std_logic lab=vcm}
C {agarin_res.sym} 300 400 0 0 {name=R2 value=60}
C {lab_pin.sym} 300 370 0 1 {name=l_R2_P sig_type=std_logic lab=padn}
C {lab_pin.sym} 300 430 0 1 {name=l_R2_M sig_type=std_logic lab=vcm}
C {agarin_res.sym} 450 -60 0 0 {name=R5 value=1600}
C {lab_pin.sym} 450 -90 0 1 {name=l_R5_P sig_type=std_logic lab=padp}
C {lab_pin.sym} 450 -30 0 1 {name=l_R5_M sig_type=std_logic lab=legp0}
C {asap7_pfet.sym} 430 60 0 0 {name=N1 model=pmos_slvt nfin=32 l=20n spiceprefix=""}
C {lab_pin.sym} 450 30 0 1 {name=l_N1_d sig_type=std_logic lab=legp0}
C {lab_pin.sym} 410 60 0 0 {name=l_N1_g sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 450 90 0 1 {name=l_N1_s sig_type=std_logic lab=vcm}
C {lab_pin.sym} 450 60 0 1 {name=l_N1_b sig_type=std_logic lab=vdd}
C {agarin_res.sym} 450 340 0 0 {name=R6 value=1600}
C {lab_pin.sym} 450 310 0 1 {name=l_R6_P sig_type=std_logic lab=padn}
C {lab_pin.sym} 450 370 0 1 {name=l_R6_M sig_type=std_logic lab=legn0}
C {asap7_pfet.sym} 430 460 0 0 {name=N2 model=pmos_slvt nfin=32 l=20n spiceprefix=""}
C {lab_pin.sym} 450 430 0 1 {name=l_N2_d sig_type=std_logic lab=legn0}
C {lab_pin.sym} 410 460 0 0 {name=l_N2_g sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 450 490 0 1 {name=l_N2_s sig_type=std_logic lab=vcm}
C {lab_pin.sym} 450 460 0 1 {name=l_N2_b sig_type=std_logic lab=vdd}
C {agarin_res.sym} 650 -60 0 0 {name=R7 value=800}
C {lab_pin.sym} 650 -90 0 1 {name=l_R7_P sig_type=std_logic lab=padp}
C {lab_pin.sym} 650 -30 0 1 {name=l_R7_M sig_type=std_logic lab=legp1}
C {asap7_pfet.sym} 630 60 0 0 {name=N3 model=pmos_slvt nfin=64 l=20n spiceprefix=""}
C {lab_pin.sym} 650 30 0 1 {name=l_N3_d sig_type=std_logic lab=legp1}
C {lab_pin.sym} 610 60 0 0 {name=l_N3_g sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 650 90 0 1 {name=l_N3_s sig_type=std_logic lab=vcm}
C {lab_pin.sym} 650 60 0 1 {name=l_N3_b sig_type=std_logic lab=vdd}
C {agarin_res.sym} 650 340 0 0 {name=R8 value=800}
C {lab_pin.sym} 650 310 0 1 {name=l_R8_P sig_type=std_logic lab=padn}
C {lab_pin.sym} 650 370 0 1 {name=l_R8_M sig_type=std_logic lab=legn1}
C {asap7_pfet.sym} 630 460 0 0 {name=N4 model=pmos_slvt nfin=64 l=20n spiceprefix=""}
C {lab_pin.sym} 650 430 0 1 {name=l_N4_d sig_type=std_logic lab=legn1}
C {lab_pin.sym} 610 460 0 0 {name=l_N4_g sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 650 490 0 1 {name=l_N4_s sig_type=std_logic lab=vcm}
C {lab_pin.sym} 650 460 0 1 {name=l_N4_b sig_type=std_logic lab=vdd}
C {agarin_res.sym} 850 -60 0 0 {name=R9 value=400}
C {lab_pin.sym} 850 -90 0 1 {name=l_R9_P sig_type=std_logic lab=padp}
C {lab_pin.sym} 850 -30 0 1 {name=l_R9_M sig_type=std_logic lab=legp2}
C {asap7_pfet.sym} 830 60 0 0 {name=N5 model=pmos_slvt nfin=128 l=20n spiceprefix=""}
C {lab_pin.sym} 850 30 0 1 {name=l_N5_d sig_type=std_logic lab=legp2}
C {lab_pin.sym} 810 60 0 0 {name=l_N5_g sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 850 90 0 1 {name=l_N5_s sig_type=std_logic lab=vcm}
C {lab_pin.sym} 850 60 0 1 {name=l_N5_b sig_type=std_logic lab=vdd}
C {agarin_res.sym} 850 340 0 0 {name=R10 value=400}
C {lab_pin.sym} 850 310 0 1 {name=l_R10_P sig_type=std_logic lab=padn}
C {lab_pin.sym} 850 370 0 1 {name=l_R10_M sig_type=std_logic lab=legn2}
C {asap7_pfet.sym} 830 460 0 0 {name=N6 model=pmos_slvt nfin=128 l=20n spiceprefix=""}
C {lab_pin.sym} 850 430 0 1 {name=l_N6_d sig_type=std_logic lab=legn2}
C {lab_pin.sym} 810 460 0 0 {name=l_N6_g sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 850 490 0 1 {name=l_N6_s sig_type=std_logic lab=vcm}
C {lab_pin.sym} 850 460 0 1 {name=l_N6_b sig_type=std_logic lab=vdd}
C {agarin_res.sym} 1050 -60 0 0 {name=R11 value=200}
C {lab_pin.sym} 1050 -90 0 1 {name=l_R11_P sig_type=std_logic lab=padp}
C {lab_pin.sym} 1050 -30 0 1 {name=l_R11_M sig_type=std_logic lab=legp3}
C {asap7_pfet.sym} 1030 60 0 0 {name=N7 model=pmos_slvt nfin=256 l=20n spiceprefix=""}
C {lab_pin.sym} 1050 30 0 1 {name=l_N7_d sig_type=std_logic lab=legp3}
C {lab_pin.sym} 1010 60 0 0 {name=l_N7_g sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 1050 90 0 1 {name=l_N7_s sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1050 60 0 1 {name=l_N7_b sig_type=std_logic lab=vdd}
C {agarin_res.sym} 1050 340 0 0 {name=R12 value=200}
C {lab_pin.sym} 1050 310 0 1 {name=l_R12_P sig_type=std_logic lab=padn}
C {lab_pin.sym} 1050 370 0 1 {name=l_R12_M sig_type=std_logic lab=legn3}
C {asap7_pfet.sym} 1030 460 0 0 {name=N8 model=pmos_slvt nfin=256 l=20n spiceprefix=""}
C {lab_pin.sym} 1050 430 0 1 {name=l_N8_d sig_type=std_logic lab=legn3}
C {lab_pin.sym} 1010 460 0 0 {name=l_N8_g sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 1050 490 0 1 {name=l_N8_s sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1050 460 0 1 {name=l_N8_b sig_type=std_logic lab=vdd}
C {agarin_res.sym} 1400 -100 0 0 {name=R3 value=9k}
C {lab_pin.sym} 1400 -130 0 1 {name=l_R3_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -70 0 1 {name=l_R3_M sig_type=std_logic lab=vcm}
C {agarin_res.sym} 1400 100 0 0 {name=R4 value=21k}
C {lab_pin.sym} 1400 70 0 1 {name=l_R4_P sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1400 130 0 1 {name=l_R4_M sig_type=std_logic lab=vss}
C {agarin_cap.sym} 1550 100 0 0 {name=C1 value=2p}
C {lab_pin.sym} 1550 70 0 1 {name=l_C1_p sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1550 130 0 1 {name=l_C1_m sig_type=std_logic lab=vss}
T {R1, R2: 60 ohm, so that at rscale 0.85 the untrimmed side is still above 50 ohm (51 ohm)} 1700 -40 0 0 0.25 0.25 {}
T {R5 to R12, N1 to N8: binary legs, unit 1.6k with a 32-fin switch (about 0.3 kohm on at tt), 0.5 mS a code.} 1700 0 0 0 0.25 0.25 {}
T {Code 15 adds 7.5 mS, enough for rscale 1.15 with the switches at the slow card. A step is about 2.5 % of 50 ohm.} 1700 30 0 0 0.25 0.25 {}
T {The switches sit at the vcm end, away from the pad, and are pmos because vcm is 0.7 vdd:} 1700 60 0 0 0.25 0.25 {}
T {an nmos there would see only 0.2 V of gate drive. trimb low turns a leg on.} 1700 90 0 0 0.25 0.25 {}
T {R3, R4, C1: as agarin_term} 1700 130 0 0 0.25 0.25 {}
