Margin scan against the transistor lane
=======================================

The margin scan steps the data interpolator away from the trained offset with the edge code held. This page runs the schematic lane at four of those data offsets at tt and compares its data errors with the model's estimate of the bit error rate there.

Method
------

The blocks are measured once at tt and the logic is brought up on their model as the lane bench does it. Bring-up left edge code 10 and data offset 16. The model's bathtub is the static one of the statistical eye, read at the D0 and D180 phases of each data code with the edge code held. It carries the CTLE and slicer noise, the transmitter and clock random jitter and the slicer offset that the model assumes, and no loop phase histogram, because the lane's codes do not move. On each side of the eye the outermost offset below 1e-9 and the innermost offset above 1e-1 are run.

Each offset runs the transistor lane in its own folder, with PRBS7 through the channel and every block of the data path as transistors, and the data bits at the demux output are compared with those sent. Every lane reads the block measurements and codes of the one plan run, so the four lanes share them. A lane agrees when it shows at least one error where the model predicts above 1e-1, and none where it predicts below 1e-9.

Results
-------

The lane figures are schematic and the BERs are model estimates. The runs are of commit 5c50a68 (``make scan-lane SCAN_LANE_JOBS=2``), and the commit, the command and the file checksums are recorded in build/scan_lane/run.txt. Each lane compared 140 or 141 bits.

.. list-table::
   :header-rows: 1

   * - Side
     - Offset
     - Data code
     - Model log10 BER
     - Prediction
     - Expected errors
     - Lane errors
     - Bits
     - Agreement
   * - low
     - 0
     - 10
     - -0.77
     - above 1e-1
     - 24
     - 22
     - 140
     - agrees
   * - low
     - 3
     - 13
     - -12.14
     - below 1e-9
     - 1e-10
     - 0
     - 140
     - agrees
   * - high
     - 28
     - 38
     - -11.55
     - below 1e-9
     - 4e-10
     - 0
     - 141
     - agrees
   * - high
     - 30
     - 40
     - -0.95
     - above 1e-1
     - 16
     - 15
     - 141
     - agrees

Every lane agrees with the model's prediction. The expected errors are the model's rate times the bits compared. Where the model predicts above 1e-1, at least 16 errors are expected in 141 bits, and the chance of none is 4.3e-08 or less. Where it predicts below 1e-9, at most 4.0e-10 errors are expected.

The lanes took 412 (low, offset 0), 428 (low, offset 3), 440 (high, offset 28), 438 (high, offset 30) CPU seconds in ngspice, and the plan run (blocks and bring-up) 456.

This page is written by ``studies/scan_lane/scan_lane.py page`` from the runs of ``make scan-lane``.
