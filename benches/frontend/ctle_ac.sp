agarin ctle small-signal response with termination and bias
* run from a folder holding .spiceinit, corner.spice (models, .temp, vdd, rscale, cscale) and netlist/ made by scripts/netlist.py: ngspice -b path/to/ctle_ac.sp

.include corner.spice
.include netlist/agarin_term.spice
.include netlist/agarin_ctle.spice
.include netlist/agarin_bias.spice

* supplies, one a block
vddterm vddt 0 {vdd}
vddctle vddc 0 {vdd}
vddbias vddb 0 {vdd}

* transmitter, 50 ohm a side, ac-coupled at the far end
vtxp txp 0 dc 0 ac 0.5
vtxn txn 0 dc 0 ac 0.5 180
rtxp txp txpc 50
rtxn txn txnc 50
ccoupp txpc padp 100n
ccoupn txnc padn 100n

* pad and esd
cpadp padp 0 200f
cpadn padn 0 200f

xterm padp padn vcm vddt 0 agarin_term
xctle padp padn outp outn ibias_ctle vddc 0 agarin_ctle
xbias ibias_ctle ibias_pid ibias_pie ibias_ckb vddb 0 agarin_bias

* interpolator bias inputs
npid ibias_pid ibias_pid 0 0 nmos_lvt nfin=20 l=20n adej=9.7971e-15 asej=9.7971e-15 pdej=6.1714e-07 psej=6.1714e-07
npie ibias_pie ibias_pie 0 0 nmos_lvt nfin=20 l=20n adej=9.7971e-15 asej=9.7971e-15 pdej=6.1714e-07 psej=6.1714e-07
nckb ibias_ckb ibias_ckb 0 0 nmos_lvt nfin=20 l=20n adej=9.7971e-15 asej=9.7971e-15 pdej=6.1714e-07 psej=6.1714e-07

* four slicer input pairs a line, first-cut stand-in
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
let outcm = (v(outp)+v(outn))/2
let ictle = -i(vddctle)
let pctle = ictle*v(vddc)
let ictle_ma = ictle*1e3
let pctle_mw = pctle*1e3
echo "ctle_supply_ma = $&ictle_ma"
echo "ctle_power_mw = $&pctle_mw"
echo "out_cm_v = $&outcm"

ac dec 100 1meg 20g
let h = (v(outp)-v(outn))/(v(padp)-v(padn))
let gain_db = db(h)
let mag2 = mag(h)^2
let dc_gain_db = gain_db[0]
let g0sq = mag2[0]
meas ac gain_8g find gain_db at=8g
meas ac m1 find mag2 at=0.5g
meas ac m2 find mag2 at=1g
let peak_8g_db = gain_8g - dc_gain_db

* zero of a one-zero, one-pole fit through two low-frequency points
let r1 = m1/g0sq
let r2 = m2/g0sq
let f1 = 0.5e9
let f2 = 1e9
let det = f1^2*f2^2*(r1 - r2)
let za = (r1*(r2 - 1)*f1^2 - r2*(r1 - 1)*f2^2)/det
let zero_ghz = 1e-9/sqrt(za)

let yin = -i(vtxp)/v(padp)
let cin = imag(yin)/(2*pi*real(frequency)) - 200f
meas ac cin_8g find cin at=8g
let cin_ff = cin_8g*1e15 - 0.15

echo "dc_gain_db = $&dc_gain_db"
echo "peak_8g_db = $&peak_8g_db"
echo "zero_ghz = $&zero_ghz"
echo "gain_8g_db = $&gain_8g"
echo "input_cap_8g_ff = $&cin_ff"
.endc
.end
