agarin bias currents, vcm and start-up
* run from a folder holding .spiceinit, corner.spice (models, .temp, vdd, rscale, cscale) and netlist/ made by scripts/netlist.py: ngspice -b path/to/bias_op.sp

.include corner.spice
.include netlist/agarin_term.spice
.include netlist/agarin_ctle.spice
.include netlist/agarin_bias.spice

* supplies ramp from zero in the transient to check start-up
vddterm vddt 0 dc {vdd} pwl(0 0 10n {vdd})
vddctle vddc 0 dc {vdd} pwl(0 0 10n {vdd})
vddbias vddb 0 dc {vdd} pwl(0 0 10n {vdd})

xterm padp padn vcm vddt 0 agarin_term
xbias ibias_ctle ibias_pid ibias_pie ibias_ckb vddb 0 agarin_bias

* consumers: the ctle itself, diode stand-ins for the interpolators and the clock buffer
vmctle ibias_ctle ctle_bias 0
vmpid ibias_pid pid_bias 0
vmpie ibias_pie pie_bias 0
vmckb ibias_ckb ckb_bias 0
xctle padp padn outp outn ctle_bias vddc 0 agarin_ctle
npid pid_bias pid_bias 0 0 nmos_lvt nfin=20 l=20n adej=9.7971e-15 asej=9.7971e-15 pdej=6.1714e-07 psej=6.1714e-07
npie pie_bias pie_bias 0 0 nmos_lvt nfin=20 l=20n adej=9.7971e-15 asej=9.7971e-15 pdej=6.1714e-07 psej=6.1714e-07
nckb ckb_bias ckb_bias 0 0 nmos_lvt nfin=20 l=20n adej=9.7971e-15 asej=9.7971e-15 pdej=6.1714e-07 psej=6.1714e-07

* target current vdd/(7k x rscale) for reference
videal ideal 0 {vdd}
rideal ideal 0 {7k*rscale}

.control
op
let ideal = -i(videal)
let ideal_ua = ideal*1e6
let ictle_ua = i(vmctle)*1e6
let ipid_ua = i(vmpid)*1e6
let ipie_ua = i(vmpie)*1e6
let ickb_ua = i(vmckb)*1e6
let error_ctle = 100*(i(vmctle)/ideal - 1)
let error_pid = 100*(i(vmpid)/ideal - 1)
let error_pie = 100*(i(vmpie)/ideal - 1)
let error_ckb = 100*(i(vmckb)/ideal - 1)
let ibias_supply_ua = -i(vddbias)*1e6
let iterm_supply_ua = -i(vddterm)*1e6
let power_uw = (ibias_supply_ua + iterm_supply_ua)*v(vddb)
let vcm_ratio = v(vcm)/v(vddt)
let sense_error_mv = 1e3*(v(xbias.sense) - v(xbias.vref))

* output devices: lower device of each stack must stay saturated
let sat_ctle_mv = 1e3*(v(xbias.stack_ctle) - v(ibias_ctle) - @n.xbias.n12[vdssat])
let sat_pid_mv = 1e3*(v(xbias.stack_pid) - v(ibias_pid) - @n.xbias.n14[vdssat])
let sat_pie_mv = 1e3*(v(xbias.stack_pie) - v(ibias_pie) - @n.xbias.n16[vdssat])
let sat_ckb_mv = 1e3*(v(xbias.stack_ckb) - v(ibias_ckb) - @n.xbias.n26[vdssat])

echo "ideal_ua = $&ideal_ua"
echo "ibias_ctle_ua = $&ictle_ua"
echo "ibias_pid_ua = $&ipid_ua"
echo "ibias_pie_ua = $&ipie_ua"
echo "ibias_ckb_ua = $&ickb_ua"
echo "error_ctle_pct = $&error_ctle"
echo "error_pid_pct = $&error_pid"
echo "error_pie_pct = $&error_pie"
echo "error_ckb_pct = $&error_ckb"
echo "sense_error_mv = $&sense_error_mv"
echo "bias_supply_ua = $&ibias_supply_ua"
echo "term_supply_ua = $&iterm_supply_ua"
echo "bias_vcm_power_uw = $&power_uw"
echo "vcm_v = $&v(vcm)"
echo "vcm_ratio = $&vcm_ratio"
echo "ctle_bias_v = $&v(ctle_bias)"
echo "sat_margin_ctle_mv = $&sat_ctle_mv"
echo "sat_margin_pid_mv = $&sat_pid_mv"
echo "sat_margin_pie_mv = $&sat_pie_mv"
echo "sat_margin_ckb_mv = $&sat_ckb_mv"
let final_ctle = i(vmctle)
set final = "$&final_ctle"

tran 0.1n 400n
let deviation = abs(i(vmctle)/$final - 1)
meas tran t_settle when deviation=0.01 cross=last
let settle_ns = 1e9*t_settle
let ictle_t = i(vmctle)
let end_ratio = ictle_t[length(ictle_t)-1]/$final
let tend_ns = 1e9*time[length(time)-1]
echo "startup_settle_ns = $&settle_ns"
echo "startup_end_ratio = $&end_ratio"
echo "tran_end_ns = $&tend_ns"
* ngspice can stop short with exit code 0
let reached_end = tend_ns gt 399.9
echo "tran_reached_end = $&reached_end"
.endc
.end
