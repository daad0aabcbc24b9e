Agarin receiver slice
=====================

Agarin is a half-rate 16 Gb/s NRZ receiver slice on ASAP7 at 0.70 V (0.665 to 0.735 V) from -40 to 125 °C. One UI is 62.5 ps. Bench quadrature clocks at 8 GHz feed two 6-bit phase interpolators, one for the data slicers (ckd) and one for the edge slicers (cke). Four StrongARM slicers sample the CTLE output, and four TSPC demultiplexers clocked from a divider on ckd bring their streams to a 16-bit bus at 2 GHz.

Every figure below is from a schematic simulation in ngspice with estimated wire loads (0.15 fF x cscale on every signal net), unless it is marked as a model estimate. ASAP7's model cards have no junction section, so drain and source junction capacitance is not modelled. Nothing is drawn, so no figure is extracted, and the project has no layout fault: a layout fault needs a drawn layout to plant it in, and the analog blocks of this kit stop at the schematic. In place of the layout step, a study reruns every bench with the wire load doubled (``doc/wire_load.rst``). The kit has no inductor, so the termination's 460 pH coils are ideal inductors with an assumed 2 ohm and 15 fF each, and their spread of 0.9 to 1.1 is covered by the return-loss study rather than by a corner parameter.

Bench conditions
----------------

The TSPC storage nodes of the divider and demux have no DC path, so the lane deck sets ngspice's rshunt to 300 Mohm (100 Mohm at ss_hot and ff_hot, where 300 Mohm left the operating point singular). A smaller rshunt loads the termination's vcm divider through the channel's many nodes, and 10 Mohm pulled the pad common mode from 0.466 V to 0.26 V at ss_cold. At the values used, the pad common mode sits 11 mV (tt) to about 34 mV (ss_hot) below its value without rshunt. The front-end decks and the model's step measurement run without rshunt. Clocks and data come from sharp sources behind 50 ohm and a shunt capacitor that shapes their edges (clock 10-90 % rise 18.7 to 19.2 ps at the interpolator inputs, transmitter 0.10 UI), and the time step is limited to 1 ps.

The logic's ports, register map and bring-up sequence are in the logic reference (``doc/logic.rst``).

Lane ports
----------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - padp, padn
     - inout
     - receiver pads, DC-coupled to the CTLE and terminated 2 x 50 ohm to vcm
   * - ckip, ckin, ckqp, ckqn
     - in
     - 8 GHz quadrature clocks (common mode 0.525 V, 0.35 V peak to peak a side)
   * - wd[15:0], sid, sqd
     - in
     - data interpolator code (thermometer weights and quadrant signs)
   * - we[15:0], sie, sqe
     - in
     - edge interpolator code
   * - rstb
     - in
     - divider reset, active low
   * - q[15:0]
     - out
     - realigned bus, launched on ck2 fall (about 10 ps after it at tt)
   * - ck2, ck2b
     - out
     - 2 GHz clock for the logic, which captures q on ck2 rise
   * - vdd, vss
     - supply
     - 0.70 V nominal

Sampling and capture
--------------------

A code is 1/64 of the 8 GHz period (1.953 ps), and a higher code is a later clock. The data code is the edge code plus the data offset (nominally 16 codes, so ckd rises half a UI after cke). Times below are from ckd rise at the nominal offset. td is the divider's clock-to-output delay to the rising 4 GHz phases, measured in the lane transient from the rise of ckd (ck4i phases) and ckdb (ck4q phases): 11.2 ps at tt, 12.6 ps at ss_cold, 14.7 ps at ss_hot, 8.9 ps at ff_cold and 10.4 ps at ff_hot (CI run of commit cb08188). The logic's offset clamp of 0 to 28 codes keeps at least 11.6 ps to each end of every capture window over every edge code at every corner in the same run, with the fast corners' late margins the tightest. Each demux captures on both of its 4 GHz phases, and the column gives the first capture of a decision that fires at the time shown.

.. list-table::
   :header-rows: 1

   * - Slicer
     - Fires on
     - Demux clocks (ck4, ck4b)
     - Captured at
   * - D0
     - ckd rise, 0 ps
     - ck4qb, ck4q
     - ck4q rise, 62.5 ps + td
   * - E90
     - cke fall, 31.25 ps
     - ck4i, ck4ib
     - ck4ib rise, 125 ps + td
   * - D180
     - ckd fall, 62.5 ps
     - ck4i, ck4ib
     - ck4ib rise, 125 ps + td
   * - E270
     - cke rise, 93.75 ps
     - ck4qb, ck4q
     - ck4qb rise, 187.5 ps + td

Bus order
---------

Each 2 GHz word holds eight data bits (slots 0 to 7, slot 0 the earliest) and the eight edge samples between them. Edge slot s lies between data slots s and s + 1.

.. list-table::
   :header-rows: 1

   * - Bus bits
     - Slicer
     - Serial slots
   * - q[3:0]
     - D0
     - data 6, 4, 2, 0
   * - q[7:4]
     - E90
     - edge 6, 4, 2, 0
   * - q[11:8]
     - D180
     - data 7, 5, 3, 1
   * - q[15:12]
     - E270
     - edge 5, 3, 1, and edge 7 of the word before

q[12] carries the edge between the previous word's last data bit (slot 7) and this word's slot 0, because E270 fires before D0 in each 125 ps period. Oldest first, a word reads E270 q[12], D0 q[0], E90 q[4], D180 q[8], E270 q[13], D0 q[1], and so on to D180 q[11]. The lane bench takes the bus in this order, so a swapped or late edge capture shows as errors in its count.

Interpolator code
-----------------

With k = code mod 16, the thermometer weight n sets w[n-1:0] to 1, and a sign bit at 1 gives its pair true polarity. Each sign flips where its pair carries no weight.

.. list-table::
   :header-rows: 1

   * - Codes
     - I weight
     - Q weight
     - si
     - sq
   * - 0 to 15
     - 16 - k
     - k
     - 1
     - 1
   * - 16 to 31
     - k
     - 16 - k
     - 0
     - 1
   * - 32 to 47
     - 16 - k
     - k
     - 0
     - 0
   * - 48 to 63
     - k
     - 16 - k
     - 1
     - 0

Blocks at tt
------------

Figures of each block's own design bench at tt (0.70 V, 25 °C), schematic.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
   * - agarin_term
     - return loss at the pad of 16.05 dB over 100 MHz to 8 GHz (12.06 dB at ss_cold, the worst corner), ``rl`` deck
   * - agarin_ctle
     - DC gain -3.6 dB, peaking 9.4 dB at 8 GHz, zero at 2.0 GHz, output common mode 0.487 V, 1.09 mA, 2.75 dB of compression at 200 mV a line
   * - agarin_slicer
     - 31.0 ps from clock to SR output for 20 mV at 0.47 V, 49.7 uA at 8 GHz, sampling instant 7.9 ps after the clock's 50 % crossing. At the slow corners the ``slicer`` deck gives 36.2 ps (ss_cold) and 39.3 ps (ss_hot) at the CTLE's own common mode, and the ``offset`` bench 19.9 and 21.6 mV (mean plus 3 sigma over 100 seeds)
   * - agarin_pi
     - INL 2.95 degrees, no reversal over 64 codes, core 1.16 mA, buffers 0.11 mA. The ``pi`` bench gives 2.92 and 2.90 degrees (data, edge) at ss_hot and 7.11 and 7.12 degrees at ff_cold with no reversal, and ckd duty-cycle errors of -1.55 and +0.60 ps
   * - agarin_bias
     - three outputs of vdd / (7 kohm x rscale), 100 uA, within 3.5 %

Timing-margin scan
------------------

The margin scan holds the loop's integrator, keeps the proportional path at the scan gain (1/16 code a word), and walks the data offset outward from the trained offset one code at a time, 2^k words a code (SCAN_SETUP, default k = 16, which is 1,048,576 bits). A side stops at the clamp or at the first code whose line errors exceed 1 %. The per-code checker counts are read through SCAN_INDEX and SCAN_COUNT, and a line error is a third of the checker's count. The width is taken at 1e-4 with the edges interpolated in log BER between codes.

The ``margin`` bench runs the RTL's scan in Icarus on the model of the tt corner, built from block measurements in the same run, at 0 ppm with no sinusoidal jitter. It writes OFFSET_CLAMP as 0 to 30, the widest clamp that keeps 10 ps of late capture margin at tt (11.3 ps at offset 30 and 9.8 ps at 31 in the lane's capture table). At the other corners the reset clamp of 0 to 28 holds. The scan's width is compared with that of the statistical eye convolved, code by code, with the sampling phases that the model recorded at that code during the scan.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - offsets scanned
     - 1 to 29, 1,917,289 words in all (seed 31)
   * - bits a code
     - 1,048,576
   * - scan edges at 1e-4
     - 2.37 and 27.84 codes (width 25.48 codes)
   * - statistical-eye edges at 1e-4
     - 2.22 and 27.68 codes (width 25.47 codes)
   * - width error
     - 0.015 codes (the specification allows 2)
   * - eye with no phase error, for comparison
     - 26.53 codes wide

These are model figures from ``signoff sim`` of ``margin`` at tt on commit ef62496, and the CI run of commit babf657 gave the same. Each rate is an estimate under the model's assumed noise and jitter (transmitter and clock-path RJ of 0.3 ps rms each, 1.0 mV rms of slicer noise on top of the CTLE's measured noise, a 30 mV static offset and a 20 mV sensitivity band). At the two end codes the logic stops the proportional path for the rest of the dwell, so the phase coasts on the held integrator there (67 codes of drift at offset 29 in that run), and their counts are not those of a tracked phase. Both 1e-4 edges lie at inner codes.

Planted faults
--------------

Three planted faults are patches that the sign-off applies to a copy of the project, each aimed at the row that must fail.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row that fails
   * - logic_inverted_vote
     - the phase detector votes late minus early
     - logic_bench
   * - ctle_bias_diode_fins
     - the CTLE bias diode drawn with 4000 fins instead of 400, so each tail mirrors half the bias current instead of five times it
     - ber (exponent 0.30 to 0.31 at every corner, model)
   * - pi_unit_wrong_gate
     - unit 0's I-pair tail switch on the Q gate net, so the interpolator steps back twice a curve
     - pi_data_monotonic (2 reversals at each slow and fast corner, schematic)

Wire load
---------

Every signal net carries 0.15 fF x cscale of estimated wire load. A study outside CI (``make wireload``, doc/wire_load.rst) reran every bench of the sign-off with 0.30 fF x cscale, and every row met its limit at every corner. The figures that moved most are below.

.. list-table::
   :header-rows: 1

   * - Row
     - 0.15 fF
     - 0.30 fF
     - Limit
   * - slicer resolve, ss_hot
     - 39.3 ps
     - 43.7 ps
     - at most 45 ps
   * - early capture margin, ss_cold
     - 35.0 ps
     - 30.2 ps
     - at least 10 ps
   * - late capture margin, ff_cold
     - 11.6 ps
     - 12.0 ps
     - at least 10 ps
   * - margin scan width error, tt
     - 0.015 codes
     - 0.055 codes
     - at most 2 codes

At the slow corners and 0.30 fF the interpolator curve needs five cycles a code, rather than the three of the curve bench, to settle within 0.5 ps, because the one-fin drivers of its tail-switch gates and code nets carry the added load. The logic moves a code at most once a word (eight cycles).
