v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 80 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} 80 -360 0 0 {name=p2 lab=inn}
C {ipin.sym} 80 -320 0 0 {name=p3 lab=clk}
C {opin.sym} 80 -280 0 0 {name=p4 lab=q}
C {opin.sym} 80 -240 0 0 {name=p5 lab=qb}
C {iopin.sym} 80 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} 80 -160 0 0 {name=p7 lab=vss}
C {asap7_pfet.sym} 300 100 0 0 {name=Nprexn model=pmos_lvt nfin=4 l=20n spiceprefix=""}
C {lab_pin.sym} 320 70 0 1 {name=l_Nprexn_xn_20_-30 sig_type=std_logic lab=xn}
C {lab_pin.sym} 280 100 0 0 {name=l_Nprexn_clk_-20_0 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 130 0 1 {name=l_Nprexn_vdd_20_30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 100 0 1 {name=l_Nprexn_vdd_20_0 sig_type=std_logic lab=vdd}
T {4 fins: xn and xp start
from vdd to delay the
latch turn-on} 330 140 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 640 100 0 0 {name=Npreon model=pmos_lvt nfin=4 l=20n spiceprefix=""}
C {lab_pin.sym} 660 70 0 1 {name=l_Npreon_outn_20_-30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 100 0 0 {name=l_Npreon_clk_-20_0 sig_type=std_logic lab=clk}
C {lab_pin.sym} 660 130 0 1 {name=l_Npreon_vdd_20_30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 100 0 1 {name=l_Npreon_vdd_20_0 sig_type=std_logic lab=vdd}
T {4 fins: reset within the
62.5 ps precharge. 0.2 mV
rms input offset a device} 670 140 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 980 100 0 0 {name=Nlatpn model=pmos_lvt nfin=16 l=20n spiceprefix=""}
C {lab_pin.sym} 1000 70 0 1 {name=l_Nlatpn_outn_20_-30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 960 100 0 0 {name=l_Nlatpn_outp_-20_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1000 130 0 1 {name=l_Nlatpn_vdd_20_30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 100 0 1 {name=l_Nlatpn_vdd_20_0 sig_type=std_logic lab=vdd}
T {16 fins: 1.3 mV rms input
offset a device at ss_hot} 1010 140 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 1320 100 0 0 {name=Nlatpp model=pmos_lvt nfin=16 l=20n spiceprefix=""}
C {lab_pin.sym} 1340 70 0 1 {name=l_Nlatpp_outp_20_-30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1300 100 0 0 {name=l_Nlatpp_outn_-20_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1340 130 0 1 {name=l_Nlatpp_vdd_20_30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 100 0 1 {name=l_Nlatpp_vdd_20_0 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 1660 100 0 0 {name=Npreop model=pmos_lvt nfin=4 l=20n spiceprefix=""}
C {lab_pin.sym} 1680 70 0 1 {name=l_Npreop_outp_20_-30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1640 100 0 0 {name=l_Npreop_clk_-20_0 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1680 130 0 1 {name=l_Npreop_vdd_20_30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 100 0 1 {name=l_Npreop_vdd_20_0 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 2000 100 0 0 {name=Nprexp model=pmos_lvt nfin=4 l=20n spiceprefix=""}
C {lab_pin.sym} 2020 70 0 1 {name=l_Nprexp_xp_20_-30 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1980 100 0 0 {name=l_Nprexp_clk_-20_0 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2020 130 0 1 {name=l_Nprexp_vdd_20_30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 100 0 1 {name=l_Nprexp_vdd_20_0 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 980 320 0 0 {name=Nlatnn model=nmos_rvt nfin=32 l=20n spiceprefix=""}
C {lab_pin.sym} 1000 290 0 1 {name=l_Nlatnn_outn_20_-30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 960 320 0 0 {name=l_Nlatnn_outp_-20_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1000 350 0 1 {name=l_Nlatnn_xn_20_30 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1000 320 0 1 {name=l_Nlatnn_vss_20_0 sig_type=std_logic lab=vss}
T {32 fins rvt: turns on
late. 2.3 mV rms input
offset a device at ss_hot} 1010 360 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1320 320 0 0 {name=Nlatnp model=nmos_rvt nfin=32 l=20n spiceprefix=""}
C {lab_pin.sym} 1340 290 0 1 {name=l_Nlatnp_outp_20_-30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1300 320 0 0 {name=l_Nlatnp_outn_-20_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1340 350 0 1 {name=l_Nlatnp_xp_20_30 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1340 320 0 1 {name=l_Nlatnp_vss_20_0 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 980 540 0 0 {name=Ninp model=nmos_rvt nfin=64 l=20n spiceprefix=""}
C {lab_pin.sym} 1000 510 0 1 {name=l_Ninp_xn_20_-30 sig_type=std_logic lab=xn}
C {lab_pin.sym} 960 540 0 0 {name=l_Ninp_inp_-20_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1000 570 0 1 {name=l_Ninp_tail_20_30 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1000 540 0 1 {name=l_Ninp_vss_20_0 sig_type=std_logic lab=vss}
T {64 fins rvt, 48 at least.
4.1 mV rms input offset a
device at ss_hot
(sensitivity run)} 1010 580 0 0 0.15 0.15 {}
C {asap7_nfet.sym} 1320 540 0 0 {name=Ninn model=nmos_rvt nfin=64 l=20n spiceprefix=""}
C {lab_pin.sym} 1340 510 0 1 {name=l_Ninn_xp_20_-30 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1300 540 0 0 {name=l_Ninn_inn_-20_0 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1340 570 0 1 {name=l_Ninn_tail_20_30 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1340 540 0 1 {name=l_Ninn_vss_20_0 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 980 760 0 0 {name=Ntail model=nmos_lvt nfin=16 l=20n spiceprefix=""}
C {lab_pin.sym} 1000 730 0 1 {name=l_Ntail_tail_20_-30 sig_type=std_logic lab=tail}
C {lab_pin.sym} 960 760 0 0 {name=l_Ntail_clk_-20_0 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1000 790 0 1 {name=l_Ntail_vss_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 760 0 1 {name=l_Ntail_vss_20_0 sig_type=std_logic lab=vss}
T {16 fins: discharges the
junctions on xn, xp within
the limit. 41.6 ps resolve
at ss_hot, 37.3 at ss_cold;
3 sigma offset 24.3 and
21.0 mV (7 fins: 55.8 ps;
slicer and offset benches,
commit 3036a93)} 1010 800 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 2680 100 0 0 {name=Nsrpq1 model=pmos_slvt nfin=5 l=20n spiceprefix=""}
C {lab_pin.sym} 2700 70 0 1 {name=l_Nsrpq1_q_20_-30 sig_type=std_logic lab=q}
C {lab_pin.sym} 2660 100 0 0 {name=l_Nsrpq1_outn_-20_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2700 130 0 1 {name=l_Nsrpq1_vdd_20_30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2700 100 0 1 {name=l_Nsrpq1_vdd_20_0 sig_type=std_logic lab=vdd}
T {NAND SR latch, 5 fins
slvt: the pull-up turns on
early, 5 ps less clk to q
at ss_hot than 3 fins lvt} 2710 140 0 0 0.15 0.15 {}
C {asap7_pfet.sym} 3020 100 0 0 {name=Nsrpq2 model=pmos_slvt nfin=5 l=20n spiceprefix=""}
C {lab_pin.sym} 3040 70 0 1 {name=l_Nsrpq2_q_20_-30 sig_type=std_logic lab=q}
C {lab_pin.sym} 3000 100 0 0 {name=l_Nsrpq2_qb_-20_0 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3040 130 0 1 {name=l_Nsrpq2_vdd_20_30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3040 100 0 1 {name=l_Nsrpq2_vdd_20_0 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2680 320 0 0 {name=Nsrnq1 model=nmos_slvt nfin=5 l=20n spiceprefix=""}
C {lab_pin.sym} 2700 290 0 1 {name=l_Nsrnq1_q_20_-30 sig_type=std_logic lab=q}
C {lab_pin.sym} 2660 320 0 0 {name=l_Nsrnq1_qb_-20_0 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2700 350 0 1 {name=l_Nsrnq1_sq_20_30 sig_type=std_logic lab=sq}
C {lab_pin.sym} 2700 320 0 1 {name=l_Nsrnq1_vss_20_0 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 2680 540 0 0 {name=Nsrnq2 model=nmos_slvt nfin=5 l=20n spiceprefix=""}
C {lab_pin.sym} 2700 510 0 1 {name=l_Nsrnq2_sq_20_-30 sig_type=std_logic lab=sq}
C {lab_pin.sym} 2660 540 0 0 {name=l_Nsrnq2_outn_-20_0 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2700 570 0 1 {name=l_Nsrnq2_vss_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 540 0 1 {name=l_Nsrnq2_vss_20_0 sig_type=std_logic lab=vss}
C {asap7_pfet.sym} 2680 980 0 0 {name=Nsrpb1 model=pmos_slvt nfin=5 l=20n spiceprefix=""}
C {lab_pin.sym} 2700 950 0 1 {name=l_Nsrpb1_qb_20_-30 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2660 980 0 0 {name=l_Nsrpb1_outp_-20_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2700 1010 0 1 {name=l_Nsrpb1_vdd_20_30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2700 980 0 1 {name=l_Nsrpb1_vdd_20_0 sig_type=std_logic lab=vdd}
C {asap7_pfet.sym} 3020 980 0 0 {name=Nsrpb2 model=pmos_slvt nfin=5 l=20n spiceprefix=""}
C {lab_pin.sym} 3040 950 0 1 {name=l_Nsrpb2_qb_20_-30 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3000 980 0 0 {name=l_Nsrpb2_q_-20_0 sig_type=std_logic lab=q}
C {lab_pin.sym} 3040 1010 0 1 {name=l_Nsrpb2_vdd_20_30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3040 980 0 1 {name=l_Nsrpb2_vdd_20_0 sig_type=std_logic lab=vdd}
C {asap7_nfet.sym} 2680 1200 0 0 {name=Nsrnb1 model=nmos_slvt nfin=5 l=20n spiceprefix=""}
C {lab_pin.sym} 2700 1170 0 1 {name=l_Nsrnb1_qb_20_-30 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2660 1200 0 0 {name=l_Nsrnb1_q_-20_0 sig_type=std_logic lab=q}
C {lab_pin.sym} 2700 1230 0 1 {name=l_Nsrnb1_sqb_20_30 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 2700 1200 0 1 {name=l_Nsrnb1_vss_20_0 sig_type=std_logic lab=vss}
C {asap7_nfet.sym} 2680 1420 0 0 {name=Nsrnb2 model=nmos_slvt nfin=5 l=20n spiceprefix=""}
C {lab_pin.sym} 2700 1390 0 1 {name=l_Nsrnb2_sqb_20_-30 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 2660 1420 0 0 {name=l_Nsrnb2_outp_-20_0 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2700 1450 0 1 {name=l_Nsrnb2_vss_20_30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 1420 0 1 {name=l_Nsrnb2_vss_20_0 sig_type=std_logic lab=vss}
T {StrongARM latch, evaluates on clk high, precharges on clk low} 300 -120 0 0 0.3 0.3 {}
T {NAND SR latch, holds the decision through precharge} 2680 -120 0 0 0.3 0.3 {}
