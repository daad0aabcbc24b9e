Lane at the crossed corners
===========================

The transistor lane bench (``signoff sim studies/crossed.toml lane``) is run at each crossed corner of the study that is not a locked corner by ``make lane-crossed``, each corner in its own folder. The lane starts without rshunt, from the reset state of its TSPC flops and slicer latches. The figures are schematic, from PRBS7 through the channel with the codes that the logic found on that corner's model, and the bits column gives the bits compared. The runs are of commit 89e1f58, and the commit and netlist checksums are recorded beside each run. This page is written by ``scripts/lane_crossed.py`` from those runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Commit
     - Errors
     - Bits
     - Eye height (mV)
     - Eye width (UI)
     - Pad CM (V)
     - CTLE CM (V)
     - Capture early (ps)
     - Capture late (ps)
     - Lane CPU (s)
     - Bench CPU (s)
   * - ss_high_vdd
     - 89e1f58
     - 0
     - 141
     - 413.8
     - 0.858
     - 0.5145
     - 0.5155
     - 24.80
     - 20.58
     - 937
     - 2190
   * - ff_low_vdd
     - 89e1f58
     - 0
     - 141
     - 275.5
     - 0.938
     - 0.4655
     - 0.4597
     - 29.36
     - 17.07
     - 815
     - 2059
   * - ss_low_rc
     - 89e1f58
     - 0
     - 141
     - 351.7
     - 0.921
     - 0.4678
     - 0.4717
     - 21.99
     - 21.29
     - 887
     - 2144
   * - ff_high_rc
     - 89e1f58
     - 0
     - 141
     - 314.1
     - 0.880
     - 0.5145
     - 0.5013
     - 30.97
     - 16.67
     - 799
     - 2038
   * - ss_low_rc_hot
     - 89e1f58
     - 0
     - 141
     - 287.3
     - 0.936
     - 0.4655
     - 0.4672
     - 16.25
     - 25.22
     - 779
     - 1856
   * - ff_high_rc_cold
     - 89e1f58
     - 0
     - 141
     - 385.7
     - 0.865
     - 0.5370
     - 0.5096
     - 34.91
     - 14.30
     - 1003
     - 2143
   * - ss_low_rc_high_vdd
     - 89e1f58
     - 0
     - 140
     - 362.8
     - 0.918
     - 0.5145
     - 0.5181
     - 27.06
     - 19.20
     - 994
     - 2068
   * - ff_high_rc_low_vdd
     - 89e1f58
     - 0
     - 141
     - 305.7
     - 0.888
     - 0.4655
     - 0.4564
     - 27.69
     - 18.36
     - 842
     - 1895
