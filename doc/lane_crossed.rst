Lane at the crossed corners
===========================

The transistor lane bench is run at the crossed corners of the study that are not locked corners. The lane starts without rshunt, from the reset state of its TSPC flops and slicer latches. The figures are schematic, from PRBS7 through the channel with the codes that the logic found on that corner's model, and the bits column gives the bits compared. The runs are of commit 1576dc6, whose circuits, benches and scripts are those of commit df3fdec, on netlists that carry junction areas on every device, the clock buffer and the edge divider. The commit and the netlist checksums at the start and at the end are recorded beside each run.

``make lane-crossed`` cannot run the lane at this commit, because the study's lane bench does not list the edge divider among its cells (Design failures, Lane bench of the study without the edge divider). Each corner was therefore run with the sign-off configuration's lane bench at the locked corner of the same process, with the crossing's supply, temperature, rscale and cscale set by ``--at``. For example, ss_low_rc_hot is ``signoff sim signoff/agarin.toml lane --corner ss_hot --at rscale=0.85 --at cscale=0.90``, and its logs name the corner ss_hot with those settings. The five runs were made side by side, and the table is written by ``scripts/lane_crossed.py page`` from them.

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
     - 1576dc6
     - 0
     - 141
     - 413.8
     - 0.858
     - 0.5145
     - 0.5155
     - 24.80
     - 20.58
     - 732
     - 1769
   * - ff_low_vdd
     - 1576dc6
     - 0
     - 141
     - 275.5
     - 0.938
     - 0.4655
     - 0.4597
     - 29.36
     - 17.07
     - 643
     - 1687
   * - ff_high_rc
     - 1576dc6
     - 0
     - 141
     - 314.1
     - 0.880
     - 0.5145
     - 0.5013
     - 30.97
     - 16.67
     - 656
     - 1682
   * - ss_low_rc_hot
     - 1576dc6
     - 0
     - 141
     - 287.3
     - 0.936
     - 0.4655
     - 0.4672
     - 16.25
     - 25.22
     - 619
     - 1650
   * - ff_high_rc_cold
     - 1576dc6
     - 0
     - 141
     - 385.7
     - 0.865
     - 0.5370
     - 0.5096
     - 34.91
     - 14.30
     - 745
     - 1806

Every row of the lane bench in the sign-off configuration is met at each of the five corners: no error in 141 bits, eye heights of 275.5 to 413.8 mV and widths of 0.858 to 0.938 UI, model errors of at most 4.2 % in height and 11.0 % in width, and 0.256 to 0.283 pJ/bit. The lowest early capture margin is 16.25 ps at ss_low_rc_hot and the lowest late margin 14.30 ps at ff_high_rc_cold, against 10 ps.

Not run: ss_low_rc, ss_low_rc_high_vdd and ff_high_rc_low_vdd, for lack of machine time at this commit.
