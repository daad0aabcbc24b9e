agarin_demux transient: four demuxes on the divider, PRBS7 in serial slot order
* run in a folder that holds header.spice (corner) and the netlists
* agarin_div.spice and agarin_demux.spice written by scripts/netlist.py
*
* slot j (31.25 ps) is decided by D0, E90, D180, E270 for j mod 4 = 0, 1, 2, 3
* and each slicer output holds its slot for 125 ps from tdat after the slot start.
* code is the data offset: the edge slicers move (16 - code) x 1.953 ps later.

.include header.spice
.include agarin_div.spice
.include agarin_demux.spice

.param tdat=45p code=16

* supplies
vsup vdd 0 {vdd}
vdiv vdd_div 0 {vdd}
vdmx vdd_dmx 0 {vdd}

* 8 GHz differential clock through two CMOS inverters a side and 0.15 fF of route,
* sized for 15 to 20 ps edges (10 to 90%) at tt
vckd ckd_src 0 pulse(0 {vdd} 0 10p 10p 52.5p 125p)
vckdb ckdb_src 0 pulse({vdd} 0 0 10p 10p 52.5p 125p)
Ncp1p ckp_n ckd_src vdd vdd pmos_rvt nfin=1 l=20n adej=6.75e-16 asej=6.75e-16 pdej=5.4e-08 psej=5.4e-08
Ncp1n ckp_n ckd_src 0 0 nmos_rvt nfin=1 l=20n adej=6.75e-16 asej=6.75e-16 pdej=5.4e-08 psej=5.4e-08
Ncp2p ckp ckp_n vdd vdd pmos_lvt nfin=2 l=20n adej=1.35e-15 asej=1.35e-15 pdej=1.08e-07 psej=1.08e-07
Ncp2n ckp ckp_n 0 0 nmos_rvt nfin=2 l=20n adej=1.35e-15 asej=1.35e-15 pdej=1.08e-07 psej=1.08e-07
Ncn1p ckn_n ckdb_src vdd vdd pmos_rvt nfin=1 l=20n adej=6.75e-16 asej=6.75e-16 pdej=5.4e-08 psej=5.4e-08
Ncn1n ckn_n ckdb_src 0 0 nmos_rvt nfin=1 l=20n adej=6.75e-16 asej=6.75e-16 pdej=5.4e-08 psej=5.4e-08
Ncn2p ckn ckn_n vdd vdd pmos_lvt nfin=2 l=20n adej=1.35e-15 asej=1.35e-15 pdej=1.08e-07 psej=1.08e-07
Ncn2n ckn ckn_n 0 0 nmos_rvt nfin=2 l=20n adej=1.35e-15 asej=1.35e-15 pdej=1.08e-07 psej=1.08e-07
cwp ckp 0 0.15f
cwn ckn 0 0.15f

* reset from a static level through a resistor, released at 1 ns
vrst rst_src 0 pwl(0 0 1n 0 1.05n {vdd})
rrst rst_src rstb 2k

xdiv ckp ckn ck4i ck4ib ck4q ck4qb ck2 ck2b rstb vdd_div 0 agarin_div

* slicer outputs: the pattern through a 2+2 fin inverter into each demux
vd0 d0_src 0 pwl(
+ 0 0 250.00p 0 260.00p {vdd} 625.00p {vdd} 635.00p 0 750.00p 0 760.00p {vdd} 1000.00p {vdd}
+ 1010.00p 0 1125.00p 0 1135.00p {vdd} 1375.00p {vdd} 1385.00p 0 1625.00p 0 1635.00p {vdd}
+ 1750.00p {vdd} 1760.00p 0 2000.00p 0 2010.00p {vdd} 2125.00p {vdd} 2135.00p 0 2250.00p 0
+ 2260.00p {vdd} 2375.00p {vdd} 2385.00p 0 2625.00p 0 2635.00p {vdd} 2750.00p {vdd} 2760.00p 0
+ 3250.00p 0 3260.00p {vdd} 3375.00p {vdd} 3385.00p 0 3625.00p 0 3635.00p {vdd} 4000.00p {vdd}
+ 4010.00p 0 4250.00p 0 4260.00p {vdd} 4375.00p {vdd} 4385.00p 0 4500.00p 0 4510.00p {vdd}
+ 4750.00p {vdd} 4760.00p 0 4875.00p 0 4885.00p {vdd} 5000.00p {vdd} 5010.00p 0 5375.00p 0
+ 5385.00p {vdd} 5500.00p {vdd} 5510.00p 0 5875.00p 0 5885.00p {vdd} 6125.00p {vdd} 6135.00p 0
+ 6375.00p 0 6385.00p {vdd} 6625.00p {vdd} 6635.00p 0 6750.00p 0 6760.00p {vdd} 6875.00p {vdd}
+ 6885.00p 0 7000.00p 0 7010.00p {vdd} 7125.00p {vdd} 7135.00p 0 7250.00p 0 7260.00p {vdd}
+ 7375.00p {vdd} 7385.00p 0 8250.00p 0 8260.00p {vdd} 9000.00p {vdd} 9010.00p 0 9125.00p 0
+ 9135.00p {vdd} 9750.00p {vdd} 9760.00p 0 10000.00p 0 10010.00p {vdd} 10500.00p {vdd} 10510.00p 0
+ 10625.00p 0 10635.00p {vdd} 10750.00p {vdd} 10760.00p 0 10875.00p 0 10885.00p {vdd}
+ 11250.00p {vdd} 11260.00p 0 11750.00p 0 11760.00p {vdd} 12000.00p {vdd} 12010.00p 0 12125.00p 0
+ 12135.00p {vdd}
+ ) td={tdat}
Nd0p d0_d d0_src vdd vdd pmos_lvt nfin=2 l=20n adej=1.35e-15 asej=1.35e-15 pdej=1.08e-07 psej=1.08e-07
Nd0n d0_d d0_src 0 0 nmos_lvt nfin=2 l=20n adej=1.35e-15 asej=1.35e-15 pdej=1.08e-07 psej=1.08e-07
xd0 d0_d ck4qb ck4q ck2 ck2b d0q3 d0q2 d0q1 d0q0 vdd_dmx 0 agarin_demux
ve90 e90_src 0 pwl(
+ 0 0 281.25p 0 291.25p {vdd} 406.25p {vdd} 416.25p 0 531.25p 0 541.25p {vdd} 781.25p {vdd}
+ 791.25p 0 906.25p 0 916.25p {vdd} 1031.25p {vdd} 1041.25p 0 1406.25p 0 1416.25p {vdd}
+ 1531.25p {vdd} 1541.25p 0 1906.25p 0 1916.25p {vdd} 2156.25p {vdd} 2166.25p 0 2406.25p 0
+ 2416.25p {vdd} 2656.25p {vdd} 2666.25p 0 2781.25p 0 2791.25p {vdd} 2906.25p {vdd} 2916.25p 0
+ 3031.25p 0 3041.25p {vdd} 3156.25p {vdd} 3166.25p 0 3281.25p 0 3291.25p {vdd} 3406.25p {vdd}
+ 3416.25p 0 4281.25p 0 4291.25p {vdd} 5031.25p {vdd} 5041.25p 0 5156.25p 0 5166.25p {vdd}
+ 5781.25p {vdd} 5791.25p 0 6031.25p 0 6041.25p {vdd} 6531.25p {vdd} 6541.25p 0 6656.25p 0
+ 6666.25p {vdd} 6781.25p {vdd} 6791.25p 0 6906.25p 0 6916.25p {vdd} 7281.25p {vdd} 7291.25p 0
+ 7781.25p 0 7791.25p {vdd} 8031.25p {vdd} 8041.25p 0 8156.25p 0 8166.25p {vdd} 8531.25p {vdd}
+ 8541.25p 0 8656.25p 0 8666.25p {vdd} 8781.25p {vdd} 8791.25p 0 9031.25p 0 9041.25p {vdd}
+ 9281.25p {vdd} 9291.25p 0 9656.25p 0 9666.25p {vdd} 9781.25p {vdd} 9791.25p 0 9906.25p 0
+ 9916.25p {vdd} 10031.25p {vdd} 10041.25p 0 10156.25p 0 10166.25p {vdd} 10406.25p {vdd} 10416.25p 0
+ 11031.25p 0 11041.25p {vdd} 11156.25p {vdd} 11166.25p 0 11281.25p 0 11291.25p {vdd}
+ 11781.25p {vdd} 11791.25p 0 12156.25p 0 12166.25p {vdd}
+ ) td={tdat + (16 - code) * 1.953125p}
Ne90p e90_d e90_src vdd vdd pmos_lvt nfin=2 l=20n adej=1.35e-15 asej=1.35e-15 pdej=1.08e-07 psej=1.08e-07
Ne90n e90_d e90_src 0 0 nmos_lvt nfin=2 l=20n adej=1.35e-15 asej=1.35e-15 pdej=1.08e-07 psej=1.08e-07
xe90 e90_d ck4i ck4ib ck2 ck2b e90q3 e90q2 e90q1 e90q0 vdd_dmx 0 agarin_demux
vd180 d180_src 0 pwl(
+ 0 0 312.50p 0 322.50p {vdd} 1062.50p {vdd} 1072.50p 0 1187.50p 0 1197.50p {vdd} 1812.50p {vdd}
+ 1822.50p 0 2062.50p 0 2072.50p {vdd} 2562.50p {vdd} 2572.50p 0 2687.50p 0 2697.50p {vdd}
+ 2812.50p {vdd} 2822.50p 0 2937.50p 0 2947.50p {vdd} 3312.50p {vdd} 3322.50p 0 3812.50p 0
+ 3822.50p {vdd} 4062.50p {vdd} 4072.50p 0 4187.50p 0 4197.50p {vdd} 4562.50p {vdd} 4572.50p 0
+ 4687.50p 0 4697.50p {vdd} 4812.50p {vdd} 4822.50p 0 5062.50p 0 5072.50p {vdd} 5312.50p {vdd}
+ 5322.50p 0 5687.50p 0 5697.50p {vdd} 5812.50p {vdd} 5822.50p 0 5937.50p 0 5947.50p {vdd}
+ 6062.50p {vdd} 6072.50p 0 6187.50p 0 6197.50p {vdd} 6437.50p {vdd} 6447.50p 0 7062.50p 0
+ 7072.50p {vdd} 7187.50p {vdd} 7197.50p 0 7312.50p 0 7322.50p {vdd} 7812.50p {vdd} 7822.50p 0
+ 8187.50p 0 8197.50p {vdd} 8562.50p {vdd} 8572.50p 0 8687.50p 0 8697.50p {vdd} 8937.50p {vdd}
+ 8947.50p 0 9062.50p 0 9072.50p {vdd} 9312.50p {vdd} 9322.50p 0 9562.50p 0 9572.50p {vdd}
+ 9687.50p {vdd} 9697.50p 0 9937.50p 0 9947.50p {vdd} 10062.50p {vdd} 10072.50p 0 10187.50p 0
+ 10197.50p {vdd} 10312.50p {vdd} 10322.50p 0 10562.50p 0 10572.50p {vdd} 10687.50p {vdd}
+ 10697.50p 0 11187.50p 0 11197.50p {vdd} 11312.50p {vdd} 11322.50p 0 11562.50p 0 11572.50p {vdd}
+ 11937.50p {vdd} 11947.50p 0 12187.50p 0 12197.50p {vdd}
+ ) td={tdat}
Nd180p d180_d d180_src vdd vdd pmos_lvt nfin=2 l=20n adej=1.35e-15 asej=1.35e-15 pdej=1.08e-07 psej=1.08e-07
Nd180n d180_d d180_src 0 0 nmos_lvt nfin=2 l=20n adej=1.35e-15 asej=1.35e-15 pdej=1.08e-07 psej=1.08e-07
xd180 d180_d ck4i ck4ib ck2 ck2b d180q3 d180q2 d180q1 d180q0 vdd_dmx 0 agarin_demux
ve270 e270_src 0 pwl(
+ 0 0 218.75p 0 228.75p {vdd} 593.75p {vdd} 603.75p 0 718.75p 0 728.75p {vdd} 843.75p {vdd}
+ 853.75p 0 1093.75p 0 1103.75p {vdd} 1343.75p {vdd} 1353.75p 0 1718.75p 0 1728.75p {vdd}
+ 1843.75p {vdd} 1853.75p 0 1968.75p 0 1978.75p {vdd} 2093.75p {vdd} 2103.75p 0 2218.75p 0
+ 2228.75p {vdd} 2468.75p {vdd} 2478.75p 0 3093.75p 0 3103.75p {vdd} 3218.75p {vdd} 3228.75p 0
+ 3343.75p 0 3353.75p {vdd} 3843.75p {vdd} 3853.75p 0 4218.75p 0 4228.75p {vdd} 4593.75p {vdd}
+ 4603.75p 0 4718.75p 0 4728.75p {vdd} 4968.75p {vdd} 4978.75p 0 5093.75p 0 5103.75p {vdd}
+ 5343.75p {vdd} 5353.75p 0 5593.75p 0 5603.75p {vdd} 5718.75p {vdd} 5728.75p 0 5968.75p 0
+ 5978.75p {vdd} 6093.75p {vdd} 6103.75p 0 6218.75p 0 6228.75p {vdd} 6343.75p {vdd} 6353.75p 0
+ 6593.75p 0 6603.75p {vdd} 6718.75p {vdd} 6728.75p 0 7218.75p 0 7228.75p {vdd} 7343.75p {vdd}
+ 7353.75p 0 7593.75p 0 7603.75p {vdd} 7968.75p {vdd} 7978.75p 0 8218.75p 0 8228.75p {vdd}
+ 8343.75p {vdd} 8353.75p 0 8468.75p 0 8478.75p {vdd} 8718.75p {vdd} 8728.75p 0 8843.75p 0
+ 8853.75p {vdd} 8968.75p {vdd} 8978.75p 0 9343.75p 0 9353.75p {vdd} 9468.75p {vdd} 9478.75p 0
+ 9843.75p 0 9853.75p {vdd} 10093.75p {vdd} 10103.75p 0 10343.75p 0 10353.75p {vdd} 10593.75p {vdd}
+ 10603.75p 0 10718.75p 0 10728.75p {vdd} 10843.75p {vdd} 10853.75p 0 10968.75p 0 10978.75p {vdd}
+ 11093.75p {vdd} 11103.75p 0 11218.75p 0 11228.75p {vdd} 11343.75p {vdd} 11353.75p 0 12218.75p 0
+ 12228.75p {vdd}
+ ) td={tdat + (16 - code) * 1.953125p}
Ne270p e270_d e270_src vdd vdd pmos_lvt nfin=2 l=20n adej=1.35e-15 asej=1.35e-15 pdej=1.08e-07 psej=1.08e-07
Ne270n e270_d e270_src 0 0 nmos_lvt nfin=2 l=20n adej=1.35e-15 asej=1.35e-15 pdej=1.08e-07 psej=1.08e-07
xe270 e270_d ck4qb ck4q ck2 ck2b e270q3 e270q2 e270q1 e270q0 vdd_dmx 0 agarin_demux

* logic loads: one 2+2 fin flop input on each q, one clock buffer on ck2
.subckt qload a vdd vss
Np y a vdd vdd pmos_rvt nfin=2 l=20n adej=1.35e-15 asej=1.35e-15 pdej=1.08e-07 psej=1.08e-07
Nn y a vss vss nmos_rvt nfin=2 l=20n adej=1.35e-15 asej=1.35e-15 pdej=1.08e-07 psej=1.08e-07
.ends
xld00 d0q0 vdd 0 qload
xld01 d0q1 vdd 0 qload
xld02 d0q2 vdd 0 qload
xld03 d0q3 vdd 0 qload
xle900 e90q0 vdd 0 qload
xle901 e90q1 vdd 0 qload
xle902 e90q2 vdd 0 qload
xle903 e90q3 vdd 0 qload
xld1800 d180q0 vdd 0 qload
xld1801 d180q1 vdd 0 qload
xld1802 d180q2 vdd 0 qload
xld1803 d180q3 vdd 0 qload
xle2700 e270q0 vdd 0 qload
xle2701 e270q1 vdd 0 qload
xle2702 e270q2 vdd 0 qload
xle2703 e270q3 vdd 0 qload
xlck ck2 vdd 0 qload

* the TSPC dynamic nodes have no DC path, so the operating point is skipped and
* reset is held for the first nanosecond instead
.tran 1p 12n uic

.control
run
let tlast = time[length(time) - 1]
if tlast < 11.99e-9
  echo "error: transient stopped at $&tlast"
  quit 1
end
meas tran vsupply find v(vdd) at=2n
let half = vsupply / 2

* a failed meas keeps the old value, so every time starts out impossible
foreach name t_d t_k tc0 t2f tf tf_src t_q t_l t_n
  let $name = -1
end

* slicer clock-to-output seen by the demux: ckp rise to the D0 input edge
meas tran t_d when v(d0_d)=$&half cross=1 td=3n
let w = t_d - 124p
meas tran t_k when v(ckp)=$&half rise=1 td=$&w
let ts_bench = t_d - t_k

compose xs values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0

* capture each word on ck2 rise, as the logic does, from 3 ns on
meas tran tc0 when v(ck2)=$&half rise=1 td=3n
let w = tc0 - 300p
meas tran t2f when v(ck2)=$&half fall=1 td=$&w
let w = t2f - 124p
meas tran tf when v(ckp)=$&half fall=1 td=$&w
let w = tf - 100p
meas tran tf_src when v(ckd_src)=$&half fall=1 td=$&w
let jf = floor(tf_src / 31.25p + 0.5)
let tc = tc0
let nerr = 0
let nshift = 0
let nbits = 0
let nwords = 0
while tc < 11.98e-9
  let idx = floor(mean(time lt tc) * length(time))
  let got = v(d0q0)[idx] gt half
  let nerr = nerr + (got ne xs[jf - 18])
  let nshift = nshift + (got ne xs[jf - 14])
  let got = v(d0q1)[idx] gt half
  let nerr = nerr + (got ne xs[jf - 14])
  let nshift = nshift + (got ne xs[jf - 10])
  let got = v(d0q2)[idx] gt half
  let nerr = nerr + (got ne xs[jf - 10])
  let nshift = nshift + (got ne xs[jf - 6])
  let got = v(d0q3)[idx] gt half
  let nerr = nerr + (got ne xs[jf - 6])
  let nshift = nshift + (got ne xs[jf - 2])
  let got = v(e90q0)[idx] gt half
  let nerr = nerr + (got ne xs[jf - 17])
  let nshift = nshift + (got ne xs[jf - 13])
  let got = v(e90q1)[idx] gt half
  let nerr = nerr + (got ne xs[jf - 13])
  let nshift = nshift + (got ne xs[jf - 9])
  let got = v(e90q2)[idx] gt half
  let nerr = nerr + (got ne xs[jf - 9])
  let nshift = nshift + (got ne xs[jf - 5])
  let got = v(e90q3)[idx] gt half
  let nerr = nerr + (got ne xs[jf - 5])
  let nshift = nshift + (got ne xs[jf - 1])
  let got = v(d180q0)[idx] gt half
  let nerr = nerr + (got ne xs[jf - 16])
  let nshift = nshift + (got ne xs[jf - 12])
  let got = v(d180q1)[idx] gt half
  let nerr = nerr + (got ne xs[jf - 12])
  let nshift = nshift + (got ne xs[jf - 8])
  let got = v(d180q2)[idx] gt half
  let nerr = nerr + (got ne xs[jf - 8])
  let nshift = nshift + (got ne xs[jf - 4])
  let got = v(d180q3)[idx] gt half
  let nerr = nerr + (got ne xs[jf - 4])
  let nshift = nshift + (got ne xs[jf - 0])
  let got = v(e270q0)[idx] gt half
  let nerr = nerr + (got ne xs[jf - 19])
  let nshift = nshift + (got ne xs[jf - 15])
  let got = v(e270q1)[idx] gt half
  let nerr = nerr + (got ne xs[jf - 15])
  let nshift = nshift + (got ne xs[jf - 11])
  let got = v(e270q2)[idx] gt half
  let nerr = nerr + (got ne xs[jf - 11])
  let nshift = nshift + (got ne xs[jf - 7])
  let got = v(e270q3)[idx] gt half
  let nerr = nerr + (got ne xs[jf - 7])
  let nshift = nshift + (got ne xs[jf - 3])
  let nbits = nbits + 16
  let nwords = nwords + 1
  let tc = tc + 500p
  let jf = jf + 16
end

* launch on ck2b rise and the time left to the logic's capture on ck2 rise
meas tran t_q when v(d0q0)=$&half cross=1 td=$&tc0
let w = t_q - 124p
meas tran t_l when v(ck2b)=$&half rise=1 td=$&w
meas tran t_n when v(ck2)=$&half rise=1 td=$&t_q
let tq_launch = t_q - t_l
let q_to_capture = t_n - t_q

* power over the checked words
let tend = tc - 500p
meas tran i_div avg i(vdiv) from=$&tc0 to=$&tend
meas tran i_dmx avg i(vdmx) from=$&tc0 to=$&tend
let p_div_mw = -i_div * vsupply * 1e3
let p_dmx_mw = -i_dmx * vsupply * 1e3

print ts_bench tq_launch q_to_capture
print p_div_mw p_dmx_mw
echo "words = $&nwords"
echo "bits = $&nbits"
echo "errors = $&nerr"
* the same words against the pattern one slicer bit later must disagree often
echo "errors_one_bit_late = $&nshift"
if (nbits < 200) | (nshift < nbits / 4)
  echo "error: too few bits checked or a pattern that cannot show a slip"
end
.endc
.end
