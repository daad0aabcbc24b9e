agarin bias currents, vcm and start-up
* run in a folder holding corner.spice (models, .temp, vdd, rscale, cscale) and netlist/ from scripts/netlist.py: ngspice -b bias_op.sp

.include corner.spice
.include netlist/agarin_term.spice
.include netlist/agarin_ctle.spice
.include netlist/agarin_bias.spice

* supplies ramp from zero in the transient to check start-up
vddterm vddt 0 dc {vdd} pwl(0 0 10n {vdd})
vddctle vddc 0 dc {vdd} pwl(0 0 10n {vdd})
vddbias vddb 0 dc {vdd} pwl(0 0 10n {vdd})

xterm padp padn vcm vddt 0 agarin_term
xbias ibias_ctle ibias_pid ibias_pie vddb 0 agarin_bias

* consumers: the ctle itself, diode stand-ins for the interpolators
vmctle ibias_ctle ctle_bias 0
vmpid ibias_pid pid_bias 0
vmpie ibias_pie pie_bias 0
xctle padp padn outp outn ctle_bias vddc 0 agarin_ctle
npid pid_bias pid_bias 0 0 nmos_lvt nfin=20 l=20n
npie pie_bias pie_bias 0 0 nmos_lvt nfin=20 l=20n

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
let error_ctle = 100*(i(vmctle)/ideal - 1)
let error_pid = 100*(i(vmpid)/ideal - 1)
let error_pie = 100*(i(vmpie)/ideal - 1)
let ibias_supply_ua = -i(vddbias)*1e6
let iterm_supply_ua = -i(vddterm)*1e6
let power_uw = (ibias_supply_ua + iterm_supply_ua)*v(vddb)
let vcm_ratio = v(vcm)/v(vddt)
let sense_error_mv = 1e3*(v(xbias.sense) - v(xbias.vref))

* output devices: lower device of each stack must stay saturated
let sat_ctle_mv = 1e3*(v(xbias.stack_ctle) - v(ibias_ctle) - @n.xbias.n12[vdssat])
let sat_pid_mv = 1e3*(v(xbias.stack_pid) - v(ibias_pid) - @n.xbias.n14[vdssat])
let sat_pie_mv = 1e3*(v(xbias.stack_pie) - v(ibias_pie) - @n.xbias.n16[vdssat])

echo "ideal_ua = $&ideal_ua"
echo "ibias_ctle_ua = $&ictle_ua"
echo "ibias_pid_ua = $&ipid_ua"
echo "ibias_pie_ua = $&ipie_ua"
echo "error_ctle_pct = $&error_ctle"
echo "error_pid_pct = $&error_pid"
echo "error_pie_pct = $&error_pie"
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
let final_ctle = i(vmctle)

tran 0.1n 400n
let lo = 0.99*final_ctle
let hi = 1.01*final_ctle
let ictle_t = i(vmctle)
meas tran t_enter_lo when ictle_t=lo cross=last
meas tran t_enter_hi when ictle_t=hi cross=last
let settle_ns = 1e9*t_enter_lo
if t_enter_hi > t_enter_lo
  let settle_ns = 1e9*t_enter_hi
end
let end_ratio = ictle_t[length(ictle_t)-1]/final_ctle
let tend_ns = 1e9*time[length(time)-1]
echo "startup_settle_ns = $&settle_ns"
echo "startup_end_ratio = $&end_ratio"
echo "tran_end_ns = $&tend_ns"
echo "bias_op_done = 1"
.endc
.end
