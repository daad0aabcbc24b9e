v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {agarin_term_replica} 60 -560 0 0 0.5 0.5 {}
C {iopin.sym} 100 -480 0 0 {name=p1 lab=sense}
C {ipin.sym} 100 -440 0 0 {name=p2 lab=trimb0}
C {ipin.sym} 100 -400 0 0 {name=p3 lab=trimb1}
C {ipin.sym} 100 -360 0 0 {name=p4 lab=trimb2}
C {ipin.sym} 100 -320 0 0 {name=p5 lab=trimb3}
C {iopin.sym} 100 -280 0 0 {name=p6 lab=vdd}
C {agarin_res.sym} 300 0 0 0 {name=R1 value=240}
C {lab_pin.sym} 300 -30 0 1 {name=l_R1_P sig_type=std_logic lab=sense}
C {lab_pin.sym} 300 30 0 1 {name=l_R1_M sig_type=std_logic lab=vdd}
C {agarin_res.sym} 450 -60 0 0 {name=R2 value=6400}
C {lab_pin.sym} 450 -90 0 1 {name=l_R2_P sig_type=std_logic lab=sense}
C {lab_pin.sym} 450 -30 0 1 {name=l_R2_M sig_type=std_logic lab=leg0}
C {asap7_pfet.sym} 430 60 0 0 {name=N1 model=pmos_slvt nfin=8 l=20n spiceprefix=""}
C {lab_pin.sym} 450 30 0 1 {name=l_N1_d sig_type=std_logic lab=leg0}
C {lab_pin.sym} 410 60 0 0 {name=l_N1_g sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 450 90 0 1 {name=l_N1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 450 60 0 1 {name=l_N1_b sig_type=std_logic lab=vdd}
C {agarin_res.sym} 650 -60 0 0 {name=R3 value=3200}
C {lab_pin.sym} 650 -90 0 1 {name=l_R3_P sig_type=std_logic lab=sense}
C {lab_pin.sym} 650 -30 0 1 {name=l_R3_M sig_type=std_logic lab=leg1}
C {asap7_pfet.sym} 630 60 0 0 {name=N2 model=pmos_slvt nfin=16 l=20n spiceprefix=""}
C {lab_pin.sym} 650 30 0 1 {name=l_N2_d sig_type=std_logic lab=leg1}
C {lab_pin.sym} 610 60 0 0 {name=l_N2_g sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 650 90 0 1 {name=l_N2_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 650 60 0 1 {name=l_N2_b sig_type=std_logic lab=vdd}
C {agarin_res.sym} 850 -60 0 0 {name=R4 value=1600}
C {lab_pin.sym} 850 -90 0 1 {name=l_R4_P sig_type=std_logic lab=sense}
C {lab_pin.sym} 850 -30 0 1 {name=l_R4_M sig_type=std_logic lab=leg2}
C {asap7_pfet.sym} 830 60 0 0 {name=N3 model=pmos_slvt nfin=32 l=20n spiceprefix=""}
C {lab_pin.sym} 850 30 0 1 {name=l_N3_d sig_type=std_logic lab=leg2}
C {lab_pin.sym} 810 60 0 0 {name=l_N3_g sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 850 90 0 1 {name=l_N3_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 850 60 0 1 {name=l_N3_b sig_type=std_logic lab=vdd}
C {agarin_res.sym} 1050 -60 0 0 {name=R5 value=800}
C {lab_pin.sym} 1050 -90 0 1 {name=l_R5_P sig_type=std_logic lab=sense}
C {lab_pin.sym} 1050 -30 0 1 {name=l_R5_M sig_type=std_logic lab=leg3}
C {asap7_pfet.sym} 1030 60 0 0 {name=N4 model=pmos_slvt nfin=64 l=20n spiceprefix=""}
C {lab_pin.sym} 1050 30 0 1 {name=l_N4_d sig_type=std_logic lab=leg3}
C {lab_pin.sym} 1010 60 0 0 {name=l_N4_g sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 1050 90 0 1 {name=l_N4_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1050 60 0 1 {name=l_N4_b sig_type=std_logic lab=vdd}
T {One side of agarin_term_trim at four times its impedance (R x 4, fins / 4), for the calibration against} 1300 -40 0 0 0.25 0.25 {}
T {an off-chip 200 ohm from sense to ground. The switches' far ends go to vdd rather than vcm, so a switch} 1300 -10 0 0 0.25 0.25 {}
T {has the whole of vdd as gate drive here and 0.7 vdd in the line. The replica then reads a little low and} 1300 20 0 0 0.25 0.25 {}
T {the search may stop one code early; the study prints the line resistance at the code it chose.} 1300 50 0 0 0.25 0.25 {}
T {It draws about 1.75 mA at 0.7 V and is powered only while the code is searched.} 1300 80 0 0 0.25 0.25 {}
