agarin differential return loss at the pad, 100 MHz to 8 GHz

* receiver: termination, ctle with its bias, pad and esd
Vdd vdd 0 {vdd}
xterm padp padn vcm vdd 0 agarin_term
xbias ibias_ctle ibias_pid ibias_pie ibias_ckb vdd 0 agarin_bias
xctle padp padn outp outn ibias_ctle vdd 0 agarin_ctle
cpadp padp 0 {200f*cscale}
cpadn padn 0 {200f*cscale}

* interpolator bias inputs, each the 32-fin diode that agarin_pi puts on ibias
npid ibias_pid ibias_pid 0 0 nmos_lvt nfin=32 l=20n adej=1.5316e-14 asej=1.5316e-14 pdej=9.4255e-07 psej=9.4255e-07
npie ibias_pie ibias_pie 0 0 nmos_lvt nfin=32 l=20n adej=1.5316e-14 asej=1.5316e-14 pdej=9.4255e-07 psej=9.4255e-07
nckb ibias_ckb ibias_ckb 0 0 nmos_lvt nfin=32 l=20n adej=1.5316e-14 asej=1.5316e-14 pdej=9.4255e-07 psej=9.4255e-07

* 100 ohm differential port. Its resistors are the reference impedance and its 100 nF dc block keeps
* the pads at vcm, so neither is scaled by the corner.
vportp portp 0 dc 0 ac 0.5
vportn portn 0 dc 0 ac 0.5 180
rportp portp blockp 50
rportn portn blockn 50
cblockp blockp padp 100n
cblockn blockn padn 100n

.control
op
let pad_cm_v = (v(padp) + v(padn))/2
let ctle_cm_v = (v(outp) + v(outn))/2
echo "pad_cm_v = $&pad_cm_v"
echo "ctle_out_cm_v = $&ctle_cm_v"

ac dec 50 100meg 8g
let zdiff = (v(padp) - v(padn))/(-i(vportp))
let gamma = (zdiff - 100)/(zdiff + 100)
let rl_db = -db(gamma)
let points = length(frequency)
let first_hz = real(frequency[0])
let last_hz = real(frequency[points - 1])
meas ac rl_min min rl_db
meas ac rl_top find rl_db at=8g
let band_ok = (first_hz lt 100.001e6) * (last_hz gt 7.999e9)
if band_ok
  echo "min_db = $&rl_min"
  echo "rl_8g_db = $&rl_top"
  echo "ac_points = $&points"
else
  echo "band: the ac run covered $&first_hz to $&last_hz Hz, not 100 MHz to 8 GHz"
end
echo agarin run complete
.endc
.end
