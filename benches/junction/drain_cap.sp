junction capacitance at the drain of a 10-fin nmos_rvt, 1 GHz

* the areas are those that the netlister writes for 10 fins
.param adej=4.59e-15 asej=5.67e-15 pdej=2.7e-07 psej=4.05e-07

* bsim-cmg defaults, which the ASAP7 cards keep
.param cjd=5e-4 cjswd=5e-10 mjd=0.5 mjswd=0.33 pbd=1 pbswd=1
.csparam adej={adej} pdej={pdej} cjd={cjd} cjswd={cjswd} mjd={mjd} mjswd={mjswd} pbd={pbd} pbswd={pbswd}

vgate g 0 0

* unbiased junction
vbare0 dbare0 0 dc 0 ac 1
vjunction0 djunction0 0 dc 0 ac 1
nbare0 dbare0 g 0 0 nmos_rvt nfin=10 l=20n
njunction0 djunction0 g 0 0 nmos_rvt nfin=10 l=20n adej={adej} asej={asej} pdej={pdej} psej={psej}

* drain at 0.35 V
vbare35 dbare35 0 dc 0.35 ac 1
vjunction35 djunction35 0 dc 0.35 ac 1
nbare35 dbare35 g 0 0 nmos_rvt nfin=10 l=20n
njunction35 djunction35 g 0 0 nmos_rvt nfin=10 l=20n adej={adej} asej={asej} pdej={pdej} psej={psej}

.control
ac lin 1 1g 1g
let omega = 2*pi*real(frequency)
let bare0 = -imag(i(vbare0))/omega
let junction0 = -imag(i(vjunction0))/omega
let bare35 = -imag(i(vbare35))/omega
let junction35 = -imag(i(vjunction35))/omega
let rise0 = junction0 - bare0
let rise35 = junction35 - bare35
let expected0 = cjd*adej + cjswd*pdej
let expected35 = cjd*adej*(1 + 0.35/pbd)^(-mjd) + cjswd*pdej*(1 + 0.35/pbswd)^(-mjswd)
echo "drain_bare_0v_f = $&bare0"
echo "drain_junction_0v_f = $&junction0"
echo "drain_bare_035v_f = $&bare35"
echo "drain_junction_035v_f = $&junction35"
echo "rise_0v_f = $&rise0"
echo "rise_035v_f = $&rise35"
echo "expected_0v_f = $&expected0"
echo "expected_035v_f = $&expected35"
echo agarin run complete
.endc
.end
