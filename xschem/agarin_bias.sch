v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {agarin_bias} 60 -560 0 0 0.5 0.5 {}
C {opin.sym} 100 -480 0 0 {name=p1 lab=ibias_ctle}
C {opin.sym} 100 -440 0 0 {name=p2 lab=ibias_pid}
C {opin.sym} 100 -400 0 0 {name=p3 lab=ibias_pie}
C {opin.sym} 100 -280 0 0 {name=p6 lab=ibias_ckb}
C {iopin.sym} 100 -360 0 0 {name=p4 lab=vdd}
C {iopin.sym} 100 -320 0 0 {name=p5 lab=vss}
C {agarin_res.sym} 400 -300 0 0 {name=R1 value=50k}
C {lab_pin.sym} 400 -330 0 1 {name=l_R1_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -270 0 1 {name=l_R1_M sig_type=std_logic lab=vref}
C {agarin_res.sym} 400 -200 0 0 {name=R2 value=50k}
C {lab_pin.sym} 400 -230 0 1 {name=l_R2_P sig_type=std_logic lab=vref}
C {lab_pin.sym} 400 -170 0 1 {name=l_R2_M sig_type=std_logic lab=vss}
C {agarin_res.sym} 600 -300 0 0 {name=R3 value=100k}
C {lab_pin.sym} 600 -330 0 1 {name=l_R3_P sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -270 0 1 {name=l_R3_M sig_type=std_logic lab=nbias}
C {asap7_nfet.sym} 580 -150 0 0 {name=N1 model=nmos_lvt nfin=4 l=20n spiceprefix=""}
C {lab_pin.sym} 600 -180 0 1 {name=l_N1_d sig_type=std_logic lab=nbias}
C {lab_pin.sym} 560 -150 0 0 {name=l_N1_g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 600 -120 0 1 {name=l_N1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -150 0 1 {name=l_N1_b sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 800 150 0 0 {name=N2 model=nmos_lvt nfin=8 l=20n spiceprefix=""}
C {lab_pin.sym} 820 120 0 1 {name=l_N2_d sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 150 0 0 {name=l_N2_g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 180 0 1 {name=l_N2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 150 0 1 {name=l_N2_b sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 700 0 0 0 {name=N3 model=nmos_slvt nfin=8 l=20n spiceprefix=""}
C {lab_pin.sym} 720 -30 0 1 {name=l_N3_d sig_type=std_logic lab=mirror}
C {lab_pin.sym} 680 0 0 0 {name=l_N3_g sig_type=std_logic lab=sense}
C {lab_pin.sym} 720 30 0 1 {name=l_N3_s sig_type=std_logic lab=tail}
C {lab_pin.sym} 720 0 0 1 {name=l_N3_b sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 900 0 0 0 {name=N4 model=nmos_slvt nfin=8 l=20n spiceprefix=""}
C {lab_pin.sym} 920 -30 0 1 {name=l_N4_d sig_type=std_logic lab=pgate}
C {lab_pin.sym} 880 0 0 0 {name=l_N4_g sig_type=std_logic lab=vref}
C {lab_pin.sym} 920 30 0 1 {name=l_N4_s sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 0 0 1 {name=l_N4_b sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 700 -300 0 0 {name=N5 model=pmos_lvt nfin=4 l=20n spiceprefix=""}
C {lab_pin.sym} 720 -330 0 1 {name=l_N5_d sig_type=std_logic lab=mirrorstack}
C {lab_pin.sym} 680 -300 0 0 {name=l_N5_g sig_type=std_logic lab=mirror}
C {lab_pin.sym} 720 -270 0 1 {name=l_N5_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -300 0 1 {name=l_N5_b sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 700 -180 0 0 {name=N6 model=pmos_lvt nfin=4 l=20n spiceprefix=""}
C {lab_pin.sym} 720 -210 0 1 {name=l_N6_d sig_type=std_logic lab=mirror}
C {lab_pin.sym} 680 -180 0 0 {name=l_N6_g sig_type=std_logic lab=mirror}
C {lab_pin.sym} 720 -150 0 1 {name=l_N6_s sig_type=std_logic lab=mirrorstack}
C {lab_pin.sym} 720 -180 0 1 {name=l_N6_b sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 900 -300 0 0 {name=N7 model=pmos_lvt nfin=4 l=20n spiceprefix=""}
C {lab_pin.sym} 920 -330 0 1 {name=l_N7_d sig_type=std_logic lab=outstack}
C {lab_pin.sym} 880 -300 0 0 {name=l_N7_g sig_type=std_logic lab=mirror}
C {lab_pin.sym} 920 -270 0 1 {name=l_N7_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -300 0 1 {name=l_N7_b sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 900 -180 0 0 {name=N8 model=pmos_lvt nfin=4 l=20n spiceprefix=""}
C {lab_pin.sym} 920 -210 0 1 {name=l_N8_d sig_type=std_logic lab=pgate}
C {lab_pin.sym} 880 -180 0 0 {name=l_N8_g sig_type=std_logic lab=mirror}
C {lab_pin.sym} 920 -150 0 1 {name=l_N8_s sig_type=std_logic lab=outstack}
C {lab_pin.sym} 920 -180 0 1 {name=l_N8_b sig_type=std_logic lab=vdd}
C {agarin_cap.sym} 1100 -300 0 0 {name=C1 value=1p}
C {lab_pin.sym} 1100 -330 0 1 {name=l_C1_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 -270 0 1 {name=l_C1_m sig_type=std_logic lab=pgate}
C {asap7_pfet.sym} 1300 -300 0 0 {name=N9 model=pmos_lvt nfin=16 l=20n spiceprefix=""}
C {lab_pin.sym} 1320 -330 0 1 {name=l_N9_d sig_type=std_logic lab=mid_n9}
C {lab_pin.sym} 1280 -300 0 0 {name=l_N9_g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1320 -270 0 1 {name=l_N9_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -300 0 1 {name=l_N9_b sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1300 400 0 0 {name=N17 model=pmos_lvt nfin=16 l=20n spiceprefix=""}
C {lab_pin.sym} 1320 370 0 1 {name=l_N17_d sig_type=std_logic lab=refstack}
C {lab_pin.sym} 1280 400 0 0 {name=l_N17_g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1320 430 0 1 {name=l_N17_s sig_type=std_logic lab=mid_n9}
C {lab_pin.sym} 1320 400 0 1 {name=l_N17_b sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1300 -180 0 0 {name=N10 model=pmos_lvt nfin=16 l=20n spiceprefix=""}
C {lab_pin.sym} 1320 -210 0 1 {name=l_N10_d sig_type=std_logic lab=mid_n10}
C {lab_pin.sym} 1280 -180 0 0 {name=l_N10_g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1320 -150 0 1 {name=l_N10_s sig_type=std_logic lab=refstack}
C {lab_pin.sym} 1320 -180 0 1 {name=l_N10_b sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1300 520 0 0 {name=N18 model=pmos_lvt nfin=16 l=20n spiceprefix=""}
C {lab_pin.sym} 1320 490 0 1 {name=l_N18_d sig_type=std_logic lab=sense}
C {lab_pin.sym} 1280 520 0 0 {name=l_N18_g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1320 550 0 1 {name=l_N18_s sig_type=std_logic lab=mid_n10}
C {lab_pin.sym} 1320 520 0 1 {name=l_N18_b sig_type=std_logic lab=vdd}
C {agarin_res.sym} 1320 0 0 0 {name=R4 value=14k}
C {lab_pin.sym} 1320 -30 0 1 {name=l_R4_P sig_type=std_logic lab=sense}
C {lab_pin.sym} 1320 30 0 1 {name=l_R4_M sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 1600 -300 0 0 {name=N11 model=pmos_lvt nfin=64 l=20n spiceprefix=""}
C {lab_pin.sym} 1620 -330 0 1 {name=l_N11_d sig_type=std_logic lab=mid_n11}
C {lab_pin.sym} 1580 -300 0 0 {name=l_N11_g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1620 -270 0 1 {name=l_N11_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -300 0 1 {name=l_N11_b sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1600 400 0 0 {name=N19 model=pmos_lvt nfin=64 l=20n spiceprefix=""}
C {lab_pin.sym} 1620 370 0 1 {name=l_N19_d sig_type=std_logic lab=stack_ctle}
C {lab_pin.sym} 1580 400 0 0 {name=l_N19_g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1620 430 0 1 {name=l_N19_s sig_type=std_logic lab=mid_n11}
C {lab_pin.sym} 1620 400 0 1 {name=l_N19_b sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1600 -180 0 0 {name=N12 model=pmos_lvt nfin=64 l=20n spiceprefix=""}
C {lab_pin.sym} 1620 -210 0 1 {name=l_N12_d sig_type=std_logic lab=mid_n12}
C {lab_pin.sym} 1580 -180 0 0 {name=l_N12_g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1620 -150 0 1 {name=l_N12_s sig_type=std_logic lab=stack_ctle}
C {lab_pin.sym} 1620 -180 0 1 {name=l_N12_b sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1600 520 0 0 {name=N20 model=pmos_lvt nfin=64 l=20n spiceprefix=""}
C {lab_pin.sym} 1620 490 0 1 {name=l_N20_d sig_type=std_logic lab=ibias_ctle}
C {lab_pin.sym} 1580 520 0 0 {name=l_N20_g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1620 550 0 1 {name=l_N20_s sig_type=std_logic lab=mid_n12}
C {lab_pin.sym} 1620 520 0 1 {name=l_N20_b sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1900 -300 0 0 {name=N13 model=pmos_lvt nfin=64 l=20n spiceprefix=""}
C {lab_pin.sym} 1920 -330 0 1 {name=l_N13_d sig_type=std_logic lab=mid_n13}
C {lab_pin.sym} 1880 -300 0 0 {name=l_N13_g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1920 -270 0 1 {name=l_N13_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 -300 0 1 {name=l_N13_b sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1900 400 0 0 {name=N21 model=pmos_lvt nfin=64 l=20n spiceprefix=""}
C {lab_pin.sym} 1920 370 0 1 {name=l_N21_d sig_type=std_logic lab=stack_pid}
C {lab_pin.sym} 1880 400 0 0 {name=l_N21_g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1920 430 0 1 {name=l_N21_s sig_type=std_logic lab=mid_n13}
C {lab_pin.sym} 1920 400 0 1 {name=l_N21_b sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1900 -180 0 0 {name=N14 model=pmos_lvt nfin=64 l=20n spiceprefix=""}
C {lab_pin.sym} 1920 -210 0 1 {name=l_N14_d sig_type=std_logic lab=mid_n14}
C {lab_pin.sym} 1880 -180 0 0 {name=l_N14_g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1920 -150 0 1 {name=l_N14_s sig_type=std_logic lab=stack_pid}
C {lab_pin.sym} 1920 -180 0 1 {name=l_N14_b sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1900 520 0 0 {name=N22 model=pmos_lvt nfin=64 l=20n spiceprefix=""}
C {lab_pin.sym} 1920 490 0 1 {name=l_N22_d sig_type=std_logic lab=ibias_pid}
C {lab_pin.sym} 1880 520 0 0 {name=l_N22_g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1920 550 0 1 {name=l_N22_s sig_type=std_logic lab=mid_n14}
C {lab_pin.sym} 1920 520 0 1 {name=l_N22_b sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 2200 -300 0 0 {name=N15 model=pmos_lvt nfin=64 l=20n spiceprefix=""}
C {lab_pin.sym} 2220 -330 0 1 {name=l_N15_d sig_type=std_logic lab=mid_n15}
C {lab_pin.sym} 2180 -300 0 0 {name=l_N15_g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2220 -270 0 1 {name=l_N15_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -300 0 1 {name=l_N15_b sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 2200 400 0 0 {name=N23 model=pmos_lvt nfin=64 l=20n spiceprefix=""}
C {lab_pin.sym} 2220 370 0 1 {name=l_N23_d sig_type=std_logic lab=stack_pie}
C {lab_pin.sym} 2180 400 0 0 {name=l_N23_g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2220 430 0 1 {name=l_N23_s sig_type=std_logic lab=mid_n15}
C {lab_pin.sym} 2220 400 0 1 {name=l_N23_b sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 2200 -180 0 0 {name=N16 model=pmos_lvt nfin=64 l=20n spiceprefix=""}
C {lab_pin.sym} 2220 -210 0 1 {name=l_N16_d sig_type=std_logic lab=mid_n16}
C {lab_pin.sym} 2180 -180 0 0 {name=l_N16_g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2220 -150 0 1 {name=l_N16_s sig_type=std_logic lab=stack_pie}
C {lab_pin.sym} 2220 -180 0 1 {name=l_N16_b sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 2200 520 0 0 {name=N24 model=pmos_lvt nfin=64 l=20n spiceprefix=""}
C {lab_pin.sym} 2220 490 0 1 {name=l_N24_d sig_type=std_logic lab=ibias_pie}
C {lab_pin.sym} 2180 520 0 0 {name=l_N24_g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2220 550 0 1 {name=l_N24_s sig_type=std_logic lab=mid_n16}
C {lab_pin.sym} 2220 520 0 1 {name=l_N24_b sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 2500 -300 0 0 {name=N25 model=pmos_lvt nfin=64 l=20n spiceprefix=""}
C {lab_pin.sym} 2520 -330 0 1 {name=l_N25_d sig_type=std_logic lab=mid_n25}
C {lab_pin.sym} 2480 -300 0 0 {name=l_N25_g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2520 -270 0 1 {name=l_N25_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 -300 0 1 {name=l_N25_b sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 2500 400 0 0 {name=N27 model=pmos_lvt nfin=64 l=20n spiceprefix=""}
C {lab_pin.sym} 2520 370 0 1 {name=l_N27_d sig_type=std_logic lab=stack_ckb}
C {lab_pin.sym} 2480 400 0 0 {name=l_N27_g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2520 430 0 1 {name=l_N27_s sig_type=std_logic lab=mid_n25}
C {lab_pin.sym} 2520 400 0 1 {name=l_N27_b sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 2500 -180 0 0 {name=N26 model=pmos_lvt nfin=64 l=20n spiceprefix=""}
C {lab_pin.sym} 2520 -210 0 1 {name=l_N26_d sig_type=std_logic lab=mid_n26}
C {lab_pin.sym} 2480 -180 0 0 {name=l_N26_g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2520 -150 0 1 {name=l_N26_s sig_type=std_logic lab=stack_ckb}
C {lab_pin.sym} 2520 -180 0 1 {name=l_N26_b sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 2500 520 0 0 {name=N28 model=pmos_lvt nfin=64 l=20n spiceprefix=""}
C {lab_pin.sym} 2520 490 0 1 {name=l_N28_d sig_type=std_logic lab=ibias_ckb}
C {lab_pin.sym} 2480 520 0 0 {name=l_N28_g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2520 550 0 1 {name=l_N28_s sig_type=std_logic lab=mid_n26}
C {lab_pin.sym} 2520 520 0 1 {name=l_N28_b sig_type=std_logic lab=vdd}
T {R1, R2: vref = vdd/2; R4 = 14k carries vref/(14k x rscale) = 25 uA at tt, a quarter of each of the four outputs} 2800 -310 0 0 0.25 0.25 {}
T {N3, N4, N5 to N8: five-transistor OTA forces sense to vref; stacked loads at the reference current} 2800 -270 0 0 0.25 0.25 {}
T {density hold the offset near -1 mV at every corner (bias_op)} 2800 -240 0 0 0.25 0.25 {}
T {R3, N1, N2: OTA tail current comes from vdd through 100k, so the loop has no zero-current state} 2800 -200 0 0 0.25 0.25 {}
T {and needs no start-up devices; it settles within 80 ns of a 10 ns supply ramp (bias_op, ss_cold)} 2800 -170 0 0 0.25 0.25 {}
T {C1: 1 pF on pgate sets the dominant pole of the loop} 2800 -130 0 0 0.25 0.25 {}
T {N9 to N28: four-device stacks of 16 and 64 fins act as longer devices for a 1:4 mirror with a} 2800 -90 0 0 0.25 0.25 {}
T {higher output resistance; outputs into 20-fin diodes land within -1.8 to -0.2% of vdd/(7k x rscale)} 2800 -60 0 0 0.25 0.25 {}
T {and into the ctle within +0.0 to +1.3% (bias_op, five corners); four devices rather than two keep the ctle output within 5 % over the crossed corners} 2800 -30 0 0 0.25 0.25 {}
T {N17 to N24, N27, N28: upper devices of the N9 to N16, N25 and N26 stacks} 1300 620 0 0 0.25 0.25 {}
