Crossed corners
===============

The locked corners move process, supply and the R and C spread together. Slow transistors meet the low supply with rscale 1.15 and cscale 1.10, and fast transistors meet the high supply with rscale 0.85 and cscale 0.90. The crossed corners break these pairings, so that a block which works only because its spreads move together is found. Each block's shortest design bench is run once at each crossing and at the nearest locked corner. The study runs outside CI, with ``make crossed``, and nothing in the sign-off configuration depends on it.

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

The two supply crossings keep the R and C spread and the temperature of their process's locked corner. No single supply and temperature is worst for every figure of the two R and C crossings. Each was therefore run at both temperatures with every bench, and at the other supply with the short benches (bias, return loss, CTLE, slicer and interpolator operating point). With low R and C, slow transistors are worst at 125 °C for the slicer, the interpolator tail and the bias output devices, and at -40 °C for the CTLE tail. With high R and C, fast transistors are worst at -40 °C for return loss, and at 125 °C for the bias current error. The CTLE output common mode follows the supply, so the high supply sets its upper end and the low supply its lower end.

Benches and rows
----------------

The configuration ``studies/crossed.toml`` holds the corners above and the locked corners named in the table. ``signoff sim`` runs one bench at one corner and writes the corner header (models, temperature, vdd, rscale and cscale) and the cell netlists. The return-loss and slicer benches are the sign-off decks themselves. The other design decks are run by ``studies/crossed_bench.py``, which replaces each deck's own corner and netlist includes with the signoff header and cells, checks that the transient reached its stop time, and prints the deck's figures. It adds two lines to the CTLE transient deck, which print the tail Vds less Vdsat at the operating point. Every row below is judged by ``signoff sim`` and holds at every corner of the study.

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
   * - slicer
     - ``benches/slicer/slicer_resolve.sp``
     - clock to SR output for 20 mV at the CTLE's common mode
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
     - no error; setup and hold are compared with the locked corner only

The data curve steps the data interpolator through its 64 codes in one transient, with the D0 and D180 slicers and the divider as its load, and measures it with the interpolator bench's own code. The edge interpolator is the same cell with a lighter load and was not run.

Results
-------

All figures are schematic, from one run of each bench at each corner. The demultiplexer figure is over 272 bits (17 words).

RESULTS TABLE

Run
---

RUN TEXT

Failures
--------

Return loss with rscale 1.15 and cscale 1.10
   The return loss is 9.62 dB at ss_high_vdd, 9.64 dB at ff_high_rc and 9.46 dB at ff_high_rc_cold, against the specification's 10 dB. The same deck gives 9.65 dB at the locked ss_cold, so the crossings add no new fault. The loss follows the R and C spread rather than the process or the supply: 57.5 ohm terminations with 220 fF of pad (the deck scales the 200 fF by cscale) and the CTLE input leave too little at 8 GHz. Listed with the return_loss row of the sign-off configuration, whose mend covers these corners too.

CTLE output common mode outside the slicer's range
   The common mode is 0.447 V at ff_low_vdd and 0.441 V at ff_high_rc_low_vdd, under 0.45 V, and 0.523 V at ss_low_rc_high_vdd, over 0.52 V. The bias makes every I x R drop a fixed fraction of vdd, so the common mode follows the supply. At the locked corners the slow process comes with the low supply and the fast process with the high supply, and their shifts partly cancel, while the crossings add them. The slicer still resolves 20 mV at these common modes (28.7 ps at 0.447 V, 29.3 ps at 0.441 V and 29.3 ps at 0.523 V), so the 0.45 to 0.52 V range is a design target rather than a measured limit of the slicer. Listed.

CTLE bias current more than 5 % high on fast transistors
   The CTLE output of the bias runs 6.1 % above vdd / (7 kohm x rscale) at ff_high_rc and 5.4 % at ff_high_rc_low_vdd, as it does at the locked ff_hot (5.4 %), while the interpolator outputs stay within 2.2 %. The CTLE output stack drains into the CTLE's diode, which sits at 0.16 V at ff_hot, while the reference stack's drain sits at vdd / 2, so the output stack sees more Vds and carries more current. The 5 % bound is the study's own. The common mode at ff_high_rc stays within range (0.481 V). Listed.

CTLE transient at ff_high_rc_low_vdd
   The CTLE transient deck did not finish at ff_high_rc_low_vdd. Its operating point gave 237 mV of tail headroom, but the 8.2 ns transient, which takes 3 to 6 CPU seconds at every other corner, had used 11.7 CPU minutes when it was stopped. The cause was not found, so the tail row at that corner is not measured. Listed.
