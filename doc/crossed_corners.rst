Crossed corners
===============

The locked corners move process, supply and the R and C spread together. Slow transistors meet the low supply with rscale 1.15 and cscale 1.10, and fast transistors meet the high supply with rscale 0.85 and cscale 0.90. The crossed corners break these pairings, so that a block which works only because its spreads move together is found. Each block's shortest design bench is run once at each crossing and at the nearest locked corner. The study runs outside CI, with ``make crossed``, and nothing in the sign-off configuration depends on it.

The results below are from runs of commit 1576dc6, whose circuits and benches are those of commit df3fdec. They are schematic simulations of its netlists, which carry junction areas on every device, the clock buffer and the edge divider, with 0.15 fF of wire load on every net. The study's interpolator benches drive the clock buffer, and the edge divider is simulated only by the lane, whose runs at the crossings are given on their own page (Lane at the crossed corners). The first runs of the study and its attempts, from First runs on, were made on earlier netlists without junction areas, and their figures describe that design.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (°C)
     - rscale
     - cscale
     - Nearest locked corner
   * - ss_high_vdd
     - ss
     - 0.735
     - -40
     - 1.15
     - 1.10
     - ss_cold
   * - ff_low_vdd
     - ff
     - 0.665
     - 125
     - 0.85
     - 0.90
     - ff_hot
   * - ss_low_rc
     - ss
     - 0.665
     - -40
     - 0.85
     - 0.90
     - ss_cold
   * - ss_low_rc_hot
     - ss
     - 0.665
     - 125
     - 0.85
     - 0.90
     - ss_hot
   * - ff_high_rc
     - ff
     - 0.735
     - 125
     - 1.15
     - 1.10
     - ff_hot
   * - ff_high_rc_cold
     - ff
     - 0.735
     - -40
     - 1.15
     - 1.10
     - ff_cold
   * - ss_low_rc_high_vdd
     - ss
     - 0.735
     - -40
     - 0.85
     - 0.90
     - ss_cold
   * - ff_high_rc_low_vdd
     - ff
     - 0.665
     - 125
     - 1.15
     - 1.10
     - ff_hot

The configuration also holds the typical corner (tt, 0.70 V, 25 °C, rscale and cscale 1.00), so that an attempt can be compared at all five locked corners. The two supply crossings keep the R and C spread and the temperature of their process's locked corner. No single supply and temperature is worst for every figure of the two R and C crossings. Each was therefore run at both temperatures with every bench, and at the other supply with the short benches (bias, return loss, CTLE, slicer and interpolator operating point). With low R and C, slow transistors are worst at 125 °C for the slicer, the interpolator tail and the bias output devices, and at -40 °C for the CTLE tail. With high R and C, fast transistors are worst at -40 °C for return loss, and at 125 °C for the bias current error. The CTLE output common mode follows the supply, so the high supply sets its upper end and the low supply its lower end.

Benches and rows
----------------

The configuration ``studies/crossed.toml`` holds the corners above and the locked corners named in the table. ``signoff sim`` runs one bench at one corner and writes the corner header (models, temperature, vdd, rscale and cscale) and the cell netlists. The return-loss and slicer benches are the sign-off decks themselves. The other design decks are run by ``studies/crossed_bench.py``, which replaces each deck's own corner and netlist includes with the signoff header and cells, checks that the transient reached its stop time, and prints the deck's figures. It adds two lines to the CTLE transient deck, which print the tail Vds less Vdsat at the operating point, and stops that bench after five minutes. Two benches were added for the attempts below and are not part of ``make crossed``. The ``ctle_tran_shunt`` bench is the CTLE transient with 1 Tohm from every node to ground. It let the deck finish where the first slicer stand-ins stalled it, and it is kept to compare with the plain deck. The ``slicer_cm`` bench runs the slicer deck once for each input common mode in place of the CTLE's, and prints the resolve time at each and the span of common modes around 0.45 to 0.52 V that resolves within 45 ps. Every row below is judged by ``signoff sim`` and applies at every corner of the study.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figure
     - Row
   * - bias
     - ``benches/frontend/bias_op.sp``
     - worst current error of the three outputs against vdd / (7 kohm x rscale), and the least Vds less Vdsat of the output devices
     - at most 5 %, at least 0 mV
   * - termination
     - ``benches/rl/rl.sp``
     - differential return loss at the pad, 100 MHz to 8 GHz
     - at least 10 dB (specification)
   * - CTLE
     - ``benches/frontend/ctle_ac.sp``, ``benches/frontend/ctle_tran.sp``
     - output common mode, and tail Vds less Vdsat, both at the operating point
     - 0.45 to 0.52 V (the slicer's range), at least 0 mV
   * - CTLE
     - ``benches/frontend/ctle_tran.sp`` with ``.option rshunt=1e12`` (``ctle_tran_shunt``)
     - tail Vds less Vdsat at the operating point
     - at least 0 mV
   * - slicer
     - ``benches/slicer/slicer_resolve.sp``
     - clock to SR output for 20 mV at the CTLE's common mode
     - at most 45 ps (specification)
   * - slicer
     - ``benches/slicer/slicer_resolve.sp``, input common mode set by hand (``slicer_cm``)
     - clock to SR output for 20 mV at input common modes of 0.38 to 0.60 V in steps of 20 mV and at 0.45 V, worst of 0.45 to 0.52 V
     - at most 45 ps (specification)
   * - interpolator
     - ``benches/pi/pi_operating_point.sp``, data curve
     - tail headroom at codes 0 and 8, then reversals of ckp and ckn and the INL of ckp over 64 codes
     - at least 0 mV, no reversal, at most 20 degrees (specification)
   * - divider
     - ``benches/divdemux/div_tran.sp``
     - phase order after reset and settled phases (``order_ok``)
     - 1
   * - demux
     - ``benches/divdemux/demux_tran.sp``, ``benches/divdemux/setup_hold.sp``
     - errors over 272 PRBS7 bits through four demultiplexers, and the first-rank flop's setup and hold
     - no error (setup and hold are only compared with the locked corner)

The data curve steps the data interpolator through its 64 codes in one transient, with the D0 and D180 slicers and the divider as its load, and is measured by the interpolator bench's measurement code. The edge interpolator is the same cell with a lighter load and was not run.

Results
-------

The runs are of commit 1576dc6, whose circuits, benches and study files are those of commit df3fdec. Each bench at each corner was run on its own by ``signoff sim studies/crossed.toml BENCH --corner CORNER`` into a folder of its own, up to eight at a time beside the lane runs of the study, and its table and log were copied where ``make crossed`` puts them. The commit and the netlist checksums at the start and at the end are in build/crossed/run.txt. The two supply crossings ss_low_rc_high_vdd and ff_high_rc_low_vdd take the short benches only, as in ``make crossed``, and the divider, setup and hold, demultiplexer and interpolator-curve cells read not run there. The command benches printed 8,803 CPU seconds in all, and the return-loss and slicer decks print no CPU figure. The demultiplexer bench compares its bits through four demultiplexers, and the interpolator cell gives the reversals of ckp and ckn and the INL of ckp.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias error (%)
     - Bias margin (mV)
     - CTLE CM (V)
     - CTLE tail, op / tran (mV)
     - Return loss (dB)
     - Resolve (ps)
     - PI tail (mV)
     - PI reversals, INL (deg)
     - Divider order
     - Demux errors / bits
     - Setup / hold (ps)
   * - ss_high_vdd
     - 0.6
     - 190
     - 0.516
     - 225 / 70
     - 11.99
     - 30.5
     - 123
     - 0 / 0, 2.47
     - 0
     - 0 / 272
     - 9.1 / 4.5
   * - ff_low_vdd
     - 1.3
     - 131
     - 0.458
     - 225 / 92
     - 21.82
     - 28.6
     - 97
     - 0 / 0, 3.16
     - 0
     - 0 / 272
     - 7.8 / 4.5
   * - ss_low_rc
     - 1.8
     - 92
     - 0.472
     - 169 / 48
     - 21.82
     - 35.9
     - 60
     - 0 / 0, 3.30
     - 0
     - 0 / 272
     - 10.2 / 5.1
   * - ss_low_rc_hot
     - 3.7
     - 24
     - 0.467
     - 192 / 70
     - 21.82
     - 39.6
     - 46
     - 0 / 0, 1.79
     - 0
     - 0 / 272
     - 11.2 / 6.0
   * - ff_high_rc
     - 1.7
     - 229
     - 0.499
     - 281 / 117
     - 12.11
     - 26.1
     - 157
     - 0 / 0, 3.20
     - 0
     - 0 / 272
     - 7.0 / 4.0
   * - ff_high_rc_cold
     - 1.5
     - 265
     - 0.510
     - 253 / 88
     - 11.75
     - 22.5
     - 166
     - 0 / 0, 3.22
     - 0
     - 0 / 288
     - 6.6 / 3.4
   * - ss_low_rc_high_vdd
     - 1.0
     - 145
     - 0.518
     - 213 / 81
     - 21.82
     - 30.0
     - 97
     - not run
     - not run
     - not run
     - not run
   * - ff_high_rc_low_vdd
     - 1.2
     - 173
     - 0.455
     - 238 / 79
     - 12.17
     - 29.1
     - 118
     - not run
     - not run
     - not run
     - not run
   * - ss_cold
     - 1.1
     - 134
     - 0.470
     - 181 / 42
     - 12.05
     - 36.6
     - 85
     - 0 / 0, 2.51
     - 0
     - 0 / 272
     - 10.8 / 5.2
   * - ss_hot
     - 1.8
     - 78
     - 0.463
     - 207 / 60
     - 12.32
     - 40.4
     - 73
     - 0 / 0, 2.20
     - 0
     - 0 / 272
     - 11.8 / 6.1
   * - ff_cold
     - 1.2
     - 232
     - 0.512
     - 243 / 104
     - 21.82
     - 22.2
     - 149
     - 0 / 0, 5.38
     - 0
     - 0 / 288
     - 6.3 / 3.4
   * - ff_hot
     - 1.3
     - 184
     - 0.503
     - 268 / 130
     - 21.82
     - 25.6
     - 135
     - 0 / 0, 3.68
     - 0
     - 0 / 272
     - 6.7 / 3.9

The divider_order row is missed at all ten corners where the divider bench ran, the four locked corners among them. The deck asks, after reset, for ck4q's first rise to come 62.5 ± 20 ps after ck4i's and for ck2 to fall within 62.5 ps after that rise. ck2 fell 143 to 158 ps after it at eight corners, and at ss_cold and ss_low_rc ck4q first rose 187.6 ps after ck4i. The settled phases of ck4q, ck4ib and ck4qb (63.0 to 63.6, 125.1 and 188.1 to 188.7 ps) and the delays are within the deck's bounds, and the lane ran without error at every corner where it ran. The order of the first edges after reset was not looked into further.

Every other row that ran is met at every corner where it ran.

The bias error is at most 3.7 % and the bias margin at least 24 mV, both at ss_low_rc_hot. The CTLE output common mode runs from 0.455 V (ff_high_rc_low_vdd) to 0.518 V (ss_low_rc_high_vdd), within 0.45 to 0.52 V. The CTLE tail keeps at least 169 mV at the operating point (ss_low_rc) and 42 mV over the transient (ss_cold). The return loss is at least 11.75 dB (ff_high_rc_cold). The slicer resolves 20 mV within 40.4 ps at ss_hot and 39.6 ps at ss_low_rc_hot, the slowest crossing, against 39.2 and 38.2 ps in the cm_stack runs without junction areas. The interpolator tail keeps at least 46 mV (ss_low_rc_hot). The first-rank flop's setup and hold at the crossings (6.6 to 11.2 ps and 3.4 to 6.0 ps) lie within those of the four locked corners (6.3 to 11.8 ps and 3.4 to 6.1 ps). The data interpolator's curve has no reversal on ckp and ckn and an INL of 1.79 (ss_low_rc_hot) to 5.38 degrees (ff_cold) at the 10 corners where it ran. The demultiplexers made no error in 272 bits at each of the 10 corners where they ran.

First runs
----------

The figures come from ``make crossed``, run in five parts on 2026-12-20 between 08:58 and 11:13 UTC with one ngspice process at a time. The parts started at commits d842907, 0030caf, 995dad3, e3b19bf and 81183bc, and the study's own files changed between them only in their corner lists, the data curve bench and the CTLE transient's time limit. The command benches printed about 7,600 CPU seconds in all, about 1,000 of them in the two CTLE transients that did not finish. The return-loss and slicer decks print no CPU figure.

The termination netlist changed during the study (the series coil of commit 995dad3), and only ``agarin_term`` differed between the parts. The benches that include it (bias, return loss, CTLE and slicer) were therefore run again on the new netlist at every corner, and the table gives those runs. The interpolator, divider and demultiplexer benches do not include the termination and were run once.

All figures are schematic. The table gives the product as it was before ``cm_stack`` was adopted (commit de14bed and earlier). The tail figure at ff_high_rc_low_vdd comes from the ``ctle_tran_shunt`` run of the attempts, and every other figure from ``make crossed``. The demultiplexer bench compares 272 bits (17 words), and 288 bits at ff_high_rc_cold. A result of fails means that a row of the table above was missed or not measured at that crossing.

.. csv-table::
   :header: "Block", "Bench", "Crossing", "Figure", "Nearest locked corner", "Result"
   :widths: 10, 16, 16, 24, 24, 8

   "bias", "bias_op", "ss_high_vdd", "error 2.7 %, margin 228 mV", "error 2.0 %, margin 171 mV (ss_cold)", "works"
   "bias", "bias_op", "ff_low_vdd", "error 4.8 %, margin 169 mV", "error 5.4 %, margin 224 mV (ff_hot)", "works"
   "bias", "bias_op", "ss_low_rc", "error 1.6 %, margin 136 mV", "error 2.0 %, margin 171 mV (ss_cold)", "works"
   "bias", "bias_op", "ss_low_rc_hot", "error 3.1 %, margin 81 mV", "error 3.4 %, margin 127 mV (ss_hot)", "works"
   "bias", "bias_op", "ss_low_rc_high_vdd", "error 2.3 %, margin 192 mV", "error 2.0 %, margin 171 mV (ss_cold)", "works"
   "bias", "bias_op", "ff_high_rc", "error 6.1 %, margin 260 mV", "error 5.4 %, margin 224 mV (ff_hot)", "fails"
   "bias", "bias_op", "ff_high_rc_cold", "error 4.9 %, margin 289 mV", "error 4.3 %, margin 262 mV (ff_cold)", "works"
   "bias", "bias_op", "ff_high_rc_low_vdd", "error 5.4 %, margin 203 mV", "error 5.4 %, margin 224 mV (ff_hot)", "fails"
   "termination", "rl", "ss_high_vdd", "return loss 12.00 dB", "return loss 12.06 dB (ss_cold)", "works"
   "termination", "rl", "ff_low_vdd", "return loss 21.82 dB", "return loss 21.82 dB (ff_hot)", "works"
   "termination", "rl", "ss_low_rc", "return loss 21.82 dB", "return loss 12.06 dB (ss_cold)", "works"
   "termination", "rl", "ss_low_rc_hot", "return loss 21.82 dB", "return loss 12.29 dB (ss_hot)", "works"
   "termination", "rl", "ss_low_rc_high_vdd", "return loss 21.82 dB", "return loss 12.06 dB (ss_cold)", "works"
   "termination", "rl", "ff_high_rc", "return loss 12.08 dB", "return loss 21.82 dB (ff_hot)", "works"
   "termination", "rl", "ff_high_rc_cold", "return loss 11.76 dB", "return loss 21.82 dB (ff_cold)", "works"
   "termination", "rl", "ff_high_rc_low_vdd", "return loss 12.13 dB", "return loss 21.82 dB (ff_hot)", "works"
   "CTLE", "ctle_ac, ctle_tran", "ss_high_vdd", "common mode 0.519 V, tail 231 mV", "common mode 0.477 V, tail 186 mV (ss_cold)", "works"
   "CTLE", "ctle_ac, ctle_tran", "ff_low_vdd", "common mode 0.447 V, tail 224 mV", "common mode 0.488 V, tail 267 mV (ff_hot)", "fails"
   "CTLE", "ctle_ac, ctle_tran", "ss_low_rc", "common mode 0.479 V, tail 176 mV", "common mode 0.477 V, tail 186 mV (ss_cold)", "works"
   "CTLE", "ctle_ac, ctle_tran", "ss_low_rc_hot", "common mode 0.462 V, tail 196 mV", "common mode 0.457 V, tail 210 mV (ss_hot)", "works"
   "CTLE", "ctle_ac, ctle_tran", "ss_low_rc_high_vdd", "common mode 0.523 V, tail 220 mV", "common mode 0.477 V, tail 186 mV (ss_cold)", "fails"
   "CTLE", "ctle_ac, ctle_tran", "ff_high_rc", "common mode 0.481 V, tail 279 mV", "common mode 0.488 V, tail 267 mV (ff_hot)", "works"
   "CTLE", "ctle_ac, ctle_tran", "ff_high_rc_cold", "common mode 0.506 V, tail 255 mV", "common mode 0.510 V, tail 246 mV (ff_cold)", "works"
   "CTLE", "ctle_ac, ctle_tran", "ff_high_rc_low_vdd", "common mode 0.441 V, tail 237 mV (ctle_tran_shunt)", "common mode 0.488 V, tail 267 mV (ff_hot)", "fails"
   "slicer", "slicer_resolve", "ss_high_vdd", "resolve 29.9 ps", "resolve 36.2 ps (ss_cold)", "works"
   "slicer", "slicer_resolve", "ff_low_vdd", "resolve 28.7 ps", "resolve 25.9 ps (ff_hot)", "works"
   "slicer", "slicer_resolve", "ss_low_rc", "resolve 35.5 ps", "resolve 36.2 ps (ss_cold)", "works"
   "slicer", "slicer_resolve", "ss_low_rc_hot", "resolve 38.3 ps", "resolve 39.3 ps (ss_hot)", "works"
   "slicer", "slicer_resolve", "ss_low_rc_high_vdd", "resolve 29.3 ps", "resolve 36.2 ps (ss_cold)", "works"
   "slicer", "slicer_resolve", "ff_high_rc", "resolve 26.4 ps", "resolve 25.9 ps (ff_hot)", "works"
   "slicer", "slicer_resolve", "ff_high_rc_cold", "resolve 22.7 ps", "resolve 22.3 ps (ff_cold)", "works"
   "slicer", "slicer_resolve", "ff_high_rc_low_vdd", "resolve 29.3 ps", "resolve 25.9 ps (ff_hot)", "works"
   "interpolator", "pi_operating_point, data curve", "ss_high_vdd", "tail 73 mV, 0 reversals, INL 2.5 deg", "tail 81 mV, 0 reversals, INL 2.7 deg (ss_cold)", "works"
   "interpolator", "pi_operating_point, data curve", "ff_low_vdd", "tail 101 mV, 0 reversals, INL 4.2 deg", "tail 92 mV, 0 reversals, INL 4.5 deg (ff_hot)", "works"
   "interpolator", "pi_operating_point, data curve", "ss_low_rc", "tail 51 mV, 0 reversals, INL 4.1 deg", "tail 81 mV, 0 reversals, INL 2.7 deg (ss_cold)", "works"
   "interpolator", "pi_operating_point, data curve", "ss_low_rc_hot", "tail 37 mV, 0 reversals, INL 2.5 deg", "tail 73 mV, 0 reversals, INL 1.8 deg (ss_hot)", "works"
   "interpolator", "pi_operating_point, data curve", "ss_low_rc_high_vdd", "tail 41 mV", "tail 81 mV, 0 reversals, INL 2.7 deg (ss_cold)", "works"
   "interpolator", "pi_operating_point, data curve", "ff_high_rc", "tail 123 mV, 0 reversals, INL 2.5 deg", "tail 92 mV, 0 reversals, INL 4.5 deg (ff_hot)", "works"
   "interpolator", "pi_operating_point, data curve", "ff_high_rc_cold", "tail 127 mV, 0 reversals, INL 3.1 deg", "tail 102 mV, 0 reversals, INL 5.7 deg (ff_cold)", "works"
   "interpolator", "pi_operating_point, data curve", "ff_high_rc_low_vdd", "tail 131 mV", "tail 92 mV, 0 reversals, INL 4.5 deg (ff_hot)", "works"
   "divider", "div_tran", "ss_high_vdd", "order_ok 1, ck2 delay 26.6 ps", "order_ok 1, ck2 delay 29.6 ps (ss_cold)", "works"
   "divider", "div_tran", "ff_low_vdd", "order_ok 1, ck2 delay 25.8 ps", "order_ok 1, ck2 delay 23.8 ps (ff_hot)", "works"
   "divider", "div_tran", "ss_low_rc", "order_ok 1, ck2 delay 29.1 ps", "order_ok 1, ck2 delay 29.6 ps (ss_cold)", "works"
   "divider", "div_tran", "ss_low_rc_hot", "order_ok 1, ck2 delay 33.1 ps", "order_ok 1, ck2 delay 33.6 ps (ss_hot)", "works"
   "divider", "div_tran", "ff_high_rc", "order_ok 1, ck2 delay 24.1 ps", "order_ok 1, ck2 delay 23.8 ps (ff_hot)", "works"
   "divider", "div_tran", "ff_high_rc_cold", "order_ok 1, ck2 delay 21.1 ps", "order_ok 1, ck2 delay 20.8 ps (ff_cold)", "works"
   "demux", "demux_tran, setup_hold", "ss_high_vdd", "0 errors, setup 7.6 ps, hold 3.8 ps", "0 errors, setup 8.9 ps, hold 4.5 ps (ss_cold)", "works"
   "demux", "demux_tran, setup_hold", "ff_low_vdd", "0 errors, setup 6.1 ps, hold 3.6 ps", "0 errors, setup 5.4 ps, hold 3.3 ps (ff_hot)", "works"
   "demux", "demux_tran, setup_hold", "ss_low_rc", "0 errors, setup 8.3 ps, hold 4.5 ps", "0 errors, setup 8.9 ps, hold 4.5 ps (ss_cold)", "works"
   "demux", "demux_tran, setup_hold", "ss_low_rc_hot", "0 errors, setup 8.9 ps, hold 4.7 ps", "0 errors, setup 9.5 ps, hold 4.8 ps (ss_hot)", "works"
   "demux", "demux_tran, setup_hold", "ff_high_rc", "0 errors, setup 5.9 ps, hold 3.3 ps", "0 errors, setup 5.4 ps, hold 3.3 ps (ff_hot)", "works"
   "demux", "demux_tran, setup_hold", "ff_high_rc_cold", "0 errors, setup 5.6 ps, hold 3.1 ps", "0 errors, setup 5.4 ps, hold 3.1 ps (ff_cold)", "works"

Since commit 6b5675f the product carries ``cm_stack``. With it, the bias, CTLE, slicer and return-loss rows were run again at every corner of the study and are met there, and the data interpolator's curve was run at the five locked corners with no reversal (see Attempts). On the product netlists, ``signoff sim`` of the sign-off configuration then gave a slicer resolve of 36.4 ps at ss_cold and 39.2 ps at ss_hot, a return loss of 12.04 dB at ss_cold, and a slicer offset (mean plus 3 sigma over 100 seeds) of 21.8 mV at ss_hot. The model bench at ss_cold (four closed loops of 110,000 tracked words, 719 CPU seconds, with the interpolator of commit cb267ed) gave a BER exponent of 30 in both jitter cases, the cap of the estimate, with a CTLE output common mode of 0.470 V, a lowest tail Vds of 111 mV and 0.765 mV rms of CTLE output noise. A first run with the interpolator of commit de14bed (608 CPU seconds) gave the same figures. The CTLE bias-diode fault, redrawn for the stacked diode (N5 and N8 at 3780 fins), was run with the model bench at ss_cold on a patched copy of commit 22641e0 (596 CPU seconds, and the first run on a copy with the interpolator of commit de14bed gave the same figures). The CTLE output common mode rose to 0.645 V, the pulse peak fell to 39 mV, and the BER exponent fell to 0.3 in both jitter cases, so the ``ber`` row catches it. The interpolator operating point, divider and demultiplexer rows were not run again. The divider and demultiplexer contain no changed cell, and the interpolators only take their bias from ``agarin_bias``.

Failures
--------

Return loss with rscale 1.15 and cscale 1.10
   On the first termination netlist the return loss was 9.62 dB at ss_high_vdd, 9.64 dB at ff_high_rc and 9.46 dB at ff_high_rc_cold, against the specification's 10 dB, and 9.65 dB at the locked ss_cold. It followed the R and C spread rather than the process or the supply, because 57.5 ohm terminations and 220 fF of pad (the deck scales the 200 fF by cscale) left too little at 8 GHz. The series coil of 460 pH a line added to the termination mends it, and on that netlist the return loss is 11.76 dB or more at every corner of the study.

CTLE output common mode outside the slicer's range
   The common mode is 0.447 V at ff_low_vdd and 0.441 V at ff_high_rc_low_vdd, under 0.45 V, and 0.523 V at ss_low_rc_high_vdd, over 0.52 V. The bias makes every I x R drop a fixed fraction of vdd, so the common mode follows the supply. At the locked corners the slow process comes with the low supply and the fast process with the high supply, and their shifts partly cancel, while the crossings add them. The slicer still resolves 20 mV at these common modes (28.7 ps at 0.447 V, 29.3 ps at 0.441 V and 29.3 ps at 0.523 V), so the 0.45 to 0.52 V range is a design target rather than a measured limit of the slicer. Mended by ``cm_stack`` (see Attempts), which brings the common mode to 0.455 to 0.518 V at every corner of the study and is in the product since commit 6b5675f.

CTLE bias current more than 5 % high on fast transistors
   The CTLE output of the bias runs 6.1 % above vdd / (7 kohm x rscale) at ff_high_rc and 5.4 % at ff_high_rc_low_vdd, as it does at the locked ff_hot (5.4 %), while the interpolator outputs stay within 2.2 %. The CTLE output stack drains into the CTLE's diode, which sits at 0.16 V at ff_hot, while the reference stack's drain sits at vdd / 2, so the output stack sees more Vds and carries more current. The 5 % bound is the study's own. The common mode at ff_high_rc stays within range (0.481 V). Mended by ``cm_stack``, with which the CTLE output runs at most 1.3 % above the ideal and the worst output of the three 3.7 % below it (ss_low_rc_hot).

CTLE transient at ff_high_rc_low_vdd
   The CTLE transient deck does not finish at ff_high_rc_low_vdd. Its operating point gives 237 mV of tail headroom, but the 8.2 ns transient, which takes 3 to 6 CPU seconds at most other corners, was stopped after 11.7 CPU minutes on the first termination netlist and reached the bench's five-minute limit on the new one. The cause is the deck's slicer stand-ins and not the CTLE (see Attempts). With ``.option rshunt=1e12`` the deck finishes at every corner of the study, and the figures at that corner are a tail headroom of 237 mV at the operating point and 75 mV over the transient. Mended in the decks by stand-ins in saturation (see CTLE transient under Attempts), with which the plain deck finishes at every corner of the study.

Attempts
--------

The three open items were worked on after the study. Each design attempt is a patch of ``agarin_bias.sch`` or ``agarin_ctle.sch`` in ``studies/crossed/attempts/``. The script ``studies/crossed/attempt.sh NAME BENCH CORNER...`` copies the schematics and scripts to ``build/crossed_attempts/NAME/``, applies the patch there, netlists the copy with 0.15 fF of wire load into its own folder, and runs one study bench a corner through ``signoff sim`` with ``-D netlist=`` set to that folder. Every patch applies to the schematics of commit de14bed, which the runner takes from git, so the attempts can still be run after ``cm_stack`` was adopted. The name ``base`` runs the schematics of that commit without a patch, and ``product`` runs the working tree's schematics. ``make crossed-attempts`` repeats every run below, one ngspice process at a time. ``studies/crossed/summary.py`` lists the figures of the runs. The 172 bench runs kept under ``build/crossed_attempts`` printed about 2,300 CPU seconds, 1,180 of them in six interpolator curves and 793 in six ``slicer_cm`` sweeps, and the slicer and return-loss decks print no CPU figure. Runs that were repeated (five ``slicer_cm`` sweeps before 0.45 V was added to the grid, and two interpolator curves whose logs were lost when the runner script was edited during the run) took about 1,000 CPU seconds more. The diagnosis of the transient and the hand-edited netlists took about 800 CPU seconds more, most of it in runs stopped at their limits. Every figure below is schematic, from runs made on 2026-12-20 with at most two ngspice processes at a time, at commit 440d7c3 or later of the study files and on the netlists of commit 995dad3.

CTLE bias current
~~~~~~~~~~~~~~~~~

The error of the CTLE output is positive at every corner, from +1.6 % (ss_low_rc) to +6.1 % (ff_high_rc), so it is a systematic offset that grows with the output device's excess Vds and with the fast process. Three patches were run with the bias and ``ctle_ac`` benches at the eight crossings and the four locked corners ss_cold, ss_hot, ff_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Worst bias error
     - Least saturation margin
     - Output common mode
   * - ``bias_trim``
     - N11 and N12 (the CTLE output) at 62 fins in place of 64
     - 2.8 % (ff_high_rc)
     - 81 mV (ss_low_rc_hot)
     - 0.448 to 0.529 V, out of range at ss_high_vdd, ss_low_rc_high_vdd and ff_high_rc_low_vdd
   * - ``bias_long``
     - N9 to N16 (every device on pgate) at l=40n
     - 2.6 % (ss_low_rc_hot)
     - 38 mV (ss_low_rc_hot)
     - 0.449 to 0.526 V, out of range at the same three corners
   * - ``ctle_follower``
     - the CTLE's diode N5 and tails driven from a follower (N6, slvt, 8 fins) and its load (N7, 40 fins), so that N5 drains one Vgs above its gate
     - 6.1 % (ss_low_rc)
     - 29 mV (ss_low_rc)
     - 0.470 to 0.560 V, out of range at four corners

Both ``bias_trim`` and ``bias_long`` meet the 5 % bound at every corner run. The trim centres the offset and leaves the spread of 4.5 %, while the longer devices shrink the offset itself, since a device of l=40n changes its current by about 8 % for a Vds step that changes a device of l=20n by 13 % (nmos_lvt at ff_hot, Vgs 0.2 V, Vds 0.16 against 0.35 V). Both lower the CTLE current, so the common mode rises and ss_high_vdd, which was within range, goes over 0.52 V. The follower overshoots at the slow corners: the diode's drain rises to 0.47 V at ss_cold, so the CTLE output of the bias sees less Vds than the reference and runs 4.9 % low there and 6.1 % low at ss_low_rc. Neither bias attempt is offered alone, because each moves the common-mode item further out. The combined attempt ``cm_long`` below carries ``bias_long`` unchanged.

CTLE output common mode
~~~~~~~~~~~~~~~~~~~~~~~

Every drop in the CTLE is a fixed fraction of vdd, so the common mode is r x vdd with r set by the loads and the mirror ratios. A single r meets 0.45 to 0.52 V over 0.665 to 0.735 V only between 0.677 and 0.707, a window of 0.030, and the product spreads r from 0.654 (ff_high_rc) to 0.720 (ss_low_rc). No change of a load or a ratio alone can fit, so the spread itself must shrink. Most of it is the tail mirror: the CTLE's supply current against ten times its bias input is 1.00 at ss_cold and 1.15 at ff_hot and ff_high_rc_low_vdd, because the diode drains at 0.16 V at ff_hot while the tails sit at 0.36 V. The bias adds its +1.6 to +6.1 %.

The slicer's own range was measured with ``slicer_cm`` on the product netlists, 13 runs a corner and 110 to 158 CPU seconds a corner. It was run at the four slow and fast locked corners, at tt and at ss_low_rc_hot, the slowest crossing for the slicer. A 20 mV input resolves within 45 ps from 0.40 V at ss_cold and ss_hot (51.5 and 45.1 ps at 0.38 V), and from 0.38 V or lower at the other four corners, up to 0.60 V, the top of the sweep, at all six. The worst resolve within 0.45 to 0.52 V is 39.4 ps, at ss_hot and 0.45 V. The slicer therefore leaves at least 50 mV below and 80 mV above the 0.45 to 0.52 V range, which is kept as the study's design range.

Three attempts were made on the spread:

#. ``ctle_follower`` (above) moves the diode's drain toward the tails' Vds, but a follower's Vgs grows at the slow corners, where the tails need it least. r spreads from 0.698 (ff_high_rc) to 0.774 (ss_low_rc), wider than the product's, and the common mode runs 0.470 to 0.560 V.
#. The CTLE tails and diode at l=40n, on hand-edited netlists run with the study's runner outside ``signoff sim`` at ss_cold, ff_hot, ss_low_rc_high_vdd and ff_high_rc_low_vdd. r spreads from 0.688 to 0.719 there, about half of the product's spread. At l=60n r moved by less than 0.004 more, so l=40n was kept.
#. ``cm_long`` joins ``bias_long`` with the CTLE tails N3 and N4 and the diode N5 at l=40n, and sets N5 at 378 fins (a mirror ratio of 5.29 in place of 5.00) to centre r in its window. With the tails at l=40n and N5 at 400 fins, on hand-edited netlists run with the study's runner, r spread from 0.694 to 0.725 over the twelve corners, and the corners of each supply then asked for 4.2 to 7.0 % more tail current. The common mode is 0.453 V (ff_high_rc_low_vdd) to 0.517 V (ss_low_rc_high_vdd) at every crossing and every locked corner.

The ``cm_long`` attempt meets the bias row (at most 2.6 %, margin at least 38 mV), the common-mode row, the tail rows, the slicer row and the return-loss row at all eight crossings and all five locked corners. The transient was run with ``ctle_tran_shunt`` at all thirteen corners and with the plain deck at ss_cold, ss_hot, ff_hot, ff_cold and ff_high_rc_low_vdd, where it stopped at ff_cold with a time step too small at the node ``vslicer#branch`` after 0.25 ps and a singular matrix at an internal node of the stand-in ``nsp3``. Its figures at the locked corners, against the product:

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain (dB)
     - Peaking at 8 GHz (dB)
     - Common mode (V)
     - CTLE bias (uA)
     - Tail headroom, transient (mV)
     - Slicer resolve (ps)
   * - tt
     - -3.58 to -3.88
     - 9.39 to 9.70
     - 0.487 to 0.487
     - 103.5 to 100.8
     - 82 to 68
     - 28.9 to 28.9
   * - ss_cold
     - -3.38 to -3.58
     - 10.64 to 10.98
     - 0.477 to 0.470
     - 84.2 to 82.8
     - 56 to 34
     - 36.2 to 36.4
   * - ss_hot
     - -4.42 to -4.63
     - 9.26 to 9.47
     - 0.457 to 0.459
     - 85.4 to 83.3
     - 61 to 44
     - 39.3 to 39.2
   * - ff_cold
     - -3.02 to -3.44
     - 8.49 to 8.92
     - 0.510 to 0.512
     - 128.8 to 124.6
     - 108 to 97
     - 22.3 to 22.3
   * - ff_hot
     - -4.35 to -4.61
     - 7.62 to 7.97
     - 0.488 to 0.500
     - 130.2 to 125.3
     - 128 to 118
     - 25.9 to 25.8

The product's figures at tt and the transient headroom at every corner are from the ``base`` runs above, and the others are from ``make crossed``. The longer tails raise Vdsat from 59 to 70 mV at ss_cold, which takes 22 mV from the lowest tail headroom over the transient of the CTLE deck. The data interpolator's curve, which takes its bias from ``agarin_bias``, was run at the five locked corners with the attempt: no reversal, and an INL within 0.02 degrees of the product's (1.77 to 5.68 degrees). The lane's own headroom and the eye were not run with the attempt.

Not drawable in ASAP7
~~~~~~~~~~~~~~~~~~~~~

ASAP7 has a single drawn gate length. Its cells and every device of this project are drawn at l=20n, and the model card's L is 21 nm. A device of l=40n or l=60n cannot be drawn in this kit, so ``bias_long``, ``cm_long`` and the hand-edited l=40n and l=60n runs above are not adoptable as they stand. They remain studies of how much output resistance the mirrors need, and ``cm_stack`` below draws the same idea in l=20n devices.

Stacked devices (cm_stack)
~~~~~~~~~~~~~~~~~~~~~~~~~~

``cm_stack`` replaces each long device of ``cm_long`` by two devices of l=20n and the same fins in series, with their gates tied. The bias pgate devices N9 to N16 become eight stacks, with N17 to N24 as their upper devices, so each output of the bias is four devices of 64 fins in series. The CTLE tails N3 and N4 get N6 and N7 above them at 2000 fins. The diode N5 gets N8 above it, both at 378 fins, with both gates on the drain of N8, so the mirror ratio stays at 5.29 as in ``cm_long``. The patch is written by ``studies/crossed/stack_patch.py``. The stacks reached the target at the first sizing, so no cascode was tried. The tail Vdsat of the CTLE decks is read from N3, the lower tail device, against v(sp), the drain of the whole stack. The bias margin is likewise read across the lower two devices of each output (stack node to output) with the Vdsat of N12, N14 or N16.

The attempt was run with the bias, ``ctle_ac``, ``ctle_tran``, ``ctle_tran_shunt``, slicer and return-loss benches at all thirteen corners, and the product of commit de14bed (``base``) with the bias, ``ctle_ac`` and ``ctle_tran`` benches at the same corners, all with the slicer stand-ins of the CTLE decks described under CTLE transient below. Figures of the attempt, with the product's in parentheses:

.. list-table::
   :header-rows: 1

   * - Corner
     - Common mode (V)
     - Bias error (%)
     - Bias margin (mV)
     - Tail headroom, operating point (mV)
     - Tail headroom, transient (mV)
     - Slicer resolve (ps)
     - Return loss (dB)
   * - ss_high_vdd
     - 0.516 (0.519)
     - 0.6 (2.7)
     - 190 (228)
     - 225 (231)
     - 68 (80)
     - 29.9
     - 11.99
   * - ff_low_vdd
     - 0.458 (0.447)
     - 1.3 (4.8)
     - 131 (169)
     - 225 (225)
     - 90 (90)
     - 28.5
     - 21.82
   * - ss_low_rc
     - 0.472 (0.479)
     - 1.8 (1.6)
     - 92 (136)
     - 169 (176)
     - 46 (62)
     - 35.6
     - 21.82
   * - ss_low_rc_hot
     - 0.467 (0.462)
     - 3.7 (3.1)
     - 24 (81)
     - 192 (196)
     - 68 (72)
     - 38.2
     - 21.82
   * - ff_high_rc
     - 0.499 (0.481)
     - 1.7 (6.1)
     - 229 (260)
     - 281 (279)
     - 114 (112)
     - 26.2
     - 12.09
   * - ff_high_rc_cold
     - 0.510 (0.506)
     - 1.5 (4.9)
     - 265 (289)
     - 253 (255)
     - 85 (91)
     - 22.6
     - 11.76
   * - ss_low_rc_high_vdd
     - 0.518 (0.523)
     - 1.0 (2.3)
     - 145 (192)
     - 213 (220)
     - 80 (92)
     - 29.3
     - 21.82
   * - ff_high_rc_low_vdd
     - 0.455 (0.441)
     - 1.2 (5.4)
     - 173 (203)
     - 238 (237)
     - 76 (74)
     - 29.1
     - 12.14
   * - ss_cold
     - 0.470 (0.477)
     - 1.1 (2.0)
     - 134 (171)
     - 181 (186)
     - 37 (56)
     - 36.4
     - 12.04
   * - ss_hot
     - 0.463 (0.457)
     - 1.8 (3.4)
     - 78 (127)
     - 207 (210)
     - 57 (60)
     - 39.2
     - 12.30
   * - ff_cold
     - 0.512 (0.510)
     - 1.2 (4.3)
     - 232 (262)
     - 243 (246)
     - 102 (108)
     - 22.3
     - 21.82
   * - ff_hot
     - 0.503 (0.488)
     - 1.3 (5.4)
     - 184 (224)
     - 268 (267)
     - 128 (128)
     - 25.8
     - 21.82
   * - tt
     - 0.488 (0.487)
     - 0.8 (3.5)
     - 162 (200)
     - 222 (225)
     - 75 (82)
     - 28.9
     - 16.05

The attempt meets the common-mode row (0.455 to 0.518 V), the bias row (at most 3.7 %, margin at least 24 mV, both at ss_low_rc_hot), the tail rows, the slicer row and the return-loss row at every corner of the study. The stacks make the CTLE output of the bias follow the reference, so its error falls from +1.6 to +6.1 % to at most +1.3 %. The interpolator outputs of the bias carry 0.2 to 2.4 % less current than in the product, and the data interpolator's curve was therefore run at the five locked corners. The plain ``ctle_tran`` and ``ctle_tran_shunt`` agree within 0.3 mV of tail headroom and 0.1 mV of common mode at every corner. At the locked corners the DC gain is 0.26 to 0.42 dB lower and the peaking at 8 GHz 0.21 to 0.43 dB higher than the product's, both within 0.5 dB:

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain (dB)
     - Peaking at 8 GHz (dB)
     - CTLE bias (uA)
     - Tail Vdsat (mV)
     - Data interpolator INL (degrees)
   * - tt
     - -3.58 to -3.91
     - 9.43 to 9.76
     - 103.5 to 100.7
     - 71 to 75
     - 3.05 to 3.05
   * - ss_cold
     - -3.38 to -3.64
     - 10.68 to 11.08
     - 84.2 to 82.7
     - 59 to 63
     - 2.72 to 2.73
   * - ss_hot
     - -4.42 to -4.68
     - 9.29 to 9.50
     - 85.4 to 82.6
     - 89 to 93
     - 1.80 to 1.80
   * - ff_cold
     - -3.02 to -3.44
     - 8.54 to 8.97
     - 128.8 to 125.0
     - 59 to 62
     - 5.69 to 5.67
   * - ff_hot
     - -4.35 to -4.60
     - 7.66 to 8.01
     - 130.2 to 125.1
     - 90 to 93
     - 4.51 to 4.49

The product's INL is from ``make crossed``, and at tt from the earlier ``base`` run. Every other product figure is from the ``base`` runs made with this attempt. Neither interpolator output reverses at any of the five corners. The stacked tails raise the tail Vdsat by 3 to 4 mV, and the lowest tail headroom over the transient falls from 56 to 37 mV at ss_cold. Its common mode still lies 0.45 to 0.52 V. The attempt was adopted into the product schematics in commit 6b5675f, and its checks with the sign-off benches are under Results.

The runs were made on 2026-12-20 between 20:51 and 21:14 UTC with at most three ngspice processes at a time, on the schematics of commit de14bed with the patch applied and 0.15 fF of wire load. The ``ctle_ac`` and ``ctle_tran_shunt`` benches of the attempt were first run with the old stand-ins. The operating points were the same, and the peaking differed by at most 0.08 dB. The command benches of the attempt printed about 1,350 CPU seconds, 1,056 of them in the five interpolator curves, and the ``base`` runs 65 CPU seconds. The slicer and return-loss decks print no CPU figure.

CTLE transient
~~~~~~~~~~~~~~

The plain deck at ff_high_rc_low_vdd takes 7,963 Newton iterations for its first 20 ps (309 time points), against 174 iterations (34 points) at ff_hot, and ngspice reports a singular matrix at the internal node ``nsn3#t``. Run with stops every 0.25 ns, it had not reached 0.25 ns after 60 CPU seconds. The same 20 ps take 58 iterations with the eight slicer stand-ins removed, and 59 with their sources held 1 mV below their drains. The stand-ins are nmos_lvt devices whose drain and source are both ``slicertail``, so they sit at exactly zero Vds, and the BSIM-CMG model converges badly there. The stall is therefore in the bench and the simulator, not a state of the CTLE or the bias. The operating point is ordinary (237 mV of tail headroom), and the trouble moves from corner to corner: the plain deck took 59 CPU seconds at ff_cold and 29 s at ff_high_rc in these runs, against 37.5 and 24.2 s in the study, and it aborted at ff_cold on the ``cm_long`` netlists.

Deck options were tried on copies of the deck at ff_high_rc_low_vdd, ff_hot, ff_cold and ss_cold:

.. list-table::
   :header-rows: 1

   * - Option
     - Result
   * - ``method=gear``
     - 20 ps not reached in 100 CPU s at ff_high_rc_low_vdd
   * - ``reltol=1e-4``
     - 3,213 iterations for the first 20 ps, still slow
   * - ``gmin=1e-15``
     - finishes at ff_high_rc_low_vdd (4.6 s), stops at the 120 s limit at ff_hot
   * - ``rshunt=1e10``
     - finishes at ff_high_rc_low_vdd (4.6 s), stops at the 120 s limit at ff_cold
   * - ``rshunt=1e12``
     - finishes at every corner tried, in 3.7 to 28 CPU s

With ``rshunt=1e12`` the figures of ff_hot, ff_high_rc, ff_cold, ss_cold and ff_low_vdd agree with the plain deck within 0.4 mV of tail headroom and 0.5 mV of common mode. The study's runner therefore has the ``ctle_tran_shunt`` bench, which finishes at all thirteen corners in 3.4 to 26.5 CPU s and gives 237 mV of headroom at the operating point and 75 mV over the transient at ff_high_rc_low_vdd. The option only changes which corner is slow, so the plain deck is left as it is. The fix belongs in the CTLE decks, where the stand-ins can be given a real Vds. On copies of the full deck with the stand-ins' sources on a second source 1 mV below ``slicertail``, the transient finished in 3.1 to 4.9 CPU s at ff_high_rc_low_vdd, ff_high_rc, ff_hot, ff_cold and ss_cold, and every figure agreed with the plain deck's within 0.02 mV where the plain deck finishes.

The stand-ins of both CTLE decks (``ctle_tran.sp`` and ``ctle_ac.sp``) now have their drains on a source of their own at vdd, the slicer's precharge level, with their sources on ``slicertail`` at 0.1 V. They sit in saturation, as the slicer's input pair does early in evaluation, and their current does not pass through the CTLE's supply. With this change the plain deck finished at all thirteen corners of the study on the product of commit de14bed, in 2.6 to 3.4 CPU seconds a corner (2.8 s at ff_high_rc_low_vdd), and on the ``cm_stack`` netlists in 3.9 to 7.5 s. At ff_high_rc_low_vdd the product's tail headroom is 237 mV at the operating point and 74 mV over the transient, against 237 and 75 mV with the shunt and the old stand-ins. The operating point of the CTLE is unchanged, and the peaking at 8 GHz of ``ctle_ac`` rises by at most 0.08 dB, because the gate capacitance of a device in saturation is lower than at zero Vds. The ``ctle_tran_shunt`` bench is kept to compare with the plain deck, and the plain ``ctle_tran`` is the study's transient row again.
