agarin ctle full-swing transient, tail headroom and output common mode
* run from a folder holding .spiceinit, corner.spice (models, .temp, vdd, rscale, cscale) and netlist/ made by scripts/netlist.py: ngspice -b path/to/ctle_tran.sp

.include corner.spice
.include netlist/agarin_term.spice
.include netlist/agarin_ctle.spice
.include netlist/agarin_bias.spice

vddterm vddt 0 {vdd}
vddctle vddc 0 {vdd}
vddbias vddb 0 {vdd}

* 16 zeros, 24 ones, 24 zeros, 1010, 1100, 16 ones, 16 zeros at 62.5 ps a bit,
* 800 mV open circuit a line so that each pad swings 200 mV about vcm
vpattern pattern 0 dc 0 ac 1 pwl(
+ 0p 0 99p 0 100p -0.4 101p -0.4 1100p -0.4 1101p 0.4 2600p 0.4 2601p -0.4 4100p -0.4 4101p 0.4
+ 4162.5p 0.4 4163.5p -0.4 4225p -0.4 4226p 0.4 4287.5p 0.4 4288.5p -0.4 4350p -0.4 4351p 0.4 4412.5p
+ 0.4 4413.5p -0.4 4475p -0.4 4476p 0.4 4537.5p 0.4 4538.5p -0.4 4600p -0.4 4601p 0.4 4662.5p 0.4
+ 4663.5p -0.4 4725p -0.4 4726p 0.4 4787.5p 0.4 4788.5p -0.4 4850p -0.4 4851p 0.4 4912.5p 0.4 4913.5p
+ -0.4 4975p -0.4 4976p 0.4 5037.5p 0.4 5038.5p -0.4 5100p -0.4 5101p 0.4 5225p 0.4 5226p -0.4 5350p
+ -0.4 5351p 0.4 5475p 0.4 5476p -0.4 5600p -0.4 5601p 0.4 5725p 0.4 5726p -0.4 5850p -0.4 5851p 0.4
+ 5975p 0.4 5976p -0.4 6100p -0.4 6101p 0.4 7100p 0.4 7101p -0.4
+ )
* rc edges, 10 to 90% in 6.25 ps
rshape pattern shaped 1k
cshape shaped 0 2.845f
etxp txp 0 shaped 0 1
etxn txn 0 shaped 0 -1
rtxp txp txpc 50
rtxn txn txnc 50
ccoupp txpc padp 100n
ccoupn txnc padn 100n

cpadp padp 0 200f
cpadn padn 0 200f

xterm padp padn vcm vddt 0 agarin_term
xctle padp padn outp outn ibias_ctle vddc 0 agarin_ctle
xbias ibias_ctle ibias_pid ibias_pie ibias_ckb vddb 0 agarin_bias

npid ibias_pid ibias_pid 0 0 nmos_lvt nfin=20 l=20n adej=9.7971e-15 asej=9.7971e-15 pdej=6.1714e-07 psej=6.1714e-07
npie ibias_pie ibias_pie 0 0 nmos_lvt nfin=20 l=20n adej=9.7971e-15 asej=9.7971e-15 pdej=6.1714e-07 psej=6.1714e-07
nckb ibias_ckb ibias_ckb 0 0 nmos_lvt nfin=20 l=20n adej=9.7971e-15 asej=9.7971e-15 pdej=6.1714e-07 psej=6.1714e-07

* drains on their own source at the precharge level, so the pairs sit in saturation as in evaluation
* and not at zero vds, where the transient stalled at some corners
vslicer slicertail 0 0.1
vslicerdrain slicerdrain 0 {vdd}
nsp1 slicerdrain outp slicertail 0 nmos_lvt nfin=48 l=20n adej=2.2032e-14 asej=2.3328e-14 pdej=1.296e-06 psej=1.458e-06
nsp2 slicerdrain outp slicertail 0 nmos_lvt nfin=48 l=20n adej=2.2032e-14 asej=2.3328e-14 pdej=1.296e-06 psej=1.458e-06
nsp3 slicerdrain outp slicertail 0 nmos_lvt nfin=48 l=20n adej=2.2032e-14 asej=2.3328e-14 pdej=1.296e-06 psej=1.458e-06
nsp4 slicerdrain outp slicertail 0 nmos_lvt nfin=48 l=20n adej=2.2032e-14 asej=2.3328e-14 pdej=1.296e-06 psej=1.458e-06
nsn1 slicerdrain outn slicertail 0 nmos_lvt nfin=48 l=20n adej=2.2032e-14 asej=2.3328e-14 pdej=1.296e-06 psej=1.458e-06
nsn2 slicerdrain outn slicertail 0 nmos_lvt nfin=48 l=20n adej=2.2032e-14 asej=2.3328e-14 pdej=1.296e-06 psej=1.458e-06
nsn3 slicerdrain outn slicertail 0 nmos_lvt nfin=48 l=20n adej=2.2032e-14 asej=2.3328e-14 pdej=1.296e-06 psej=1.458e-06
nsn4 slicerdrain outn slicertail 0 nmos_lvt nfin=48 l=20n adej=2.2032e-14 asej=2.3328e-14 pdej=1.296e-06 psej=1.458e-06

.control
op
let vdsat = @n.xctle.n3[vdssat]
set vdsat = "$&vdsat"
let cm_op = (v(outp)+v(outn))/2
set cm_op = "$&cm_op"

* small-signal dc gain for the compression figure
ac lin 1 1meg 1meg
let gain_lin = mag((v(outp)-v(outn))/(v(padp)-v(padn)))
set gain_lin = "$&gain_lin"

tran 1p 8.2n 0 1p
let tail_vds = v(xctle.sp)
let tail_vds_n = v(xctle.sn)
meas tran vds_p min tail_vds from=0.1n to=8.2n
meas tran vds_n min tail_vds_n from=0.1n to=8.2n
let vds_min = vds_p
if vds_n lt vds_p
  let vds_min = vds_n
end
let tail_vds_min_mv = 1e3*vds_min
let tail_vdsat_mv = 1e3*$vdsat
let tail_headroom_mv = tail_vds_min_mv - tail_vdsat_mv

let cm = (v(outp)+v(outn))/2
meas tran cm_mean avg cm from=0.1n to=8.1n
meas tran cm_low min cm from=0.1n to=8.1n
meas tran cm_high max cm from=0.1n to=8.1n

* settled levels at the ends of the 24-bit runs
let vout = v(outp)-v(outn)
let vin = v(padp)-v(padn)
meas tran out_one find vout at=2.59n
meas tran out_zero find vout at=4.09n
meas tran in_one find vin at=2.59n
meas tran in_zero find vin at=4.09n
let compression_db = db((out_one - out_zero)/((in_one - in_zero)*$gain_lin))
let out_swing_mv = 1e3*(out_one - out_zero)/2
let in_swing_mv = 1e3*(in_one - in_zero)/2
let tran_end_ns = 1e9*time[length(time)-1]

echo "out_cm_op_v = $cm_op"
echo "out_cm_mean_v = $&cm_mean"
echo "out_cm_min_v = $&cm_low"
echo "out_cm_max_v = $&cm_high"
echo "tail_vds_min_mv = $&tail_vds_min_mv"
echo "tail_vdsat_mv = $&tail_vdsat_mv"
echo "tail_headroom_mv = $&tail_headroom_mv"
echo "in_swing_mv = $&in_swing_mv"
echo "out_swing_mv = $&out_swing_mv"
echo "compression_db = $&compression_db"
echo "tran_end_ns = $&tran_end_ns"
* ngspice can stop short with exit code 0
let reached_end = tran_end_ns gt 8.199
echo "tran_reached_end = $&reached_end"
.endc
.end
