Lane at the crossed corners
===========================

The transistor lane bench (``signoff sim studies/crossed.toml lane``) is run at each crossed corner of the study that is not a locked corner, one corner at a time, by ``make lane-crossed``. The lane starts without rshunt, from the reset state of its TSPC flops and slicer latches. The figures are schematic, from PRBS7 through the channel with the codes that the logic found on that corner's model, and the bits column gives the bits compared. The runs are of commit 6a2078f, and the commit and netlist checksums are recorded beside each run. This page is written by ``scripts/lane_crossed.py`` from those runs.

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
   * - ss_low_rc_hot
     - 6a2078f
     - 0
     - 141
     - 287.4
     - 0.935
     - 0.4655
     - 0.4673
     - 17.70
     - 18.17
     - 740
     - 1494

Not run: ss_high_vdd, ff_low_vdd, ss_low_rc, ff_high_rc, ff_high_rc_cold, ss_low_rc_high_vdd, ff_high_rc_low_vdd.
