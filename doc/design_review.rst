Design review
=============

The plan was reviewed twice before design work, by reading and by arithmetic, with no circuit simulation. Each finding below holds a failing case that was worked through the plan, the fix that the plan now carries, and the run or test that covers it. Findings whose part is not built yet name their open row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With data code = edge code + 16 and a higher code taken as an earlier clock, the cke-rise slicer is captured 11 ps before the end of its window at the slow corner, and late when the offset drops by 10 codes. Edge bits land in the wrong slot and the phase detector votes inverted.
     - high
     - A higher code is a later clock. E90 fires on cke fall and is captured on the phase from ckd rise, E270 fires on cke rise and is captured on the phase from ckd fall. The logic clamps the offset to 0 to 32 codes.
     - Lane bench (``prbs_tt_errors``, ``prbs_tt_bits``), whose error count includes every edge bit that contradicts two equal neighbours. Capture margins over offsets 0 to 32 printed by the lane bench at tt. The logic's bus-order case is open (``logic_bench``).
   * - DR-2
     - A 24-fin input pair gives 27.7 to 28.6 mV at 3 sigma for the pair alone, and 65 % of 100-seed sets fail the 30 mV row once the latch adds 4 mV.
     - high
     - Input pair of at least 48 fins a side, latch and precharge devices sized for at most 4 mV rms, sigma from the corner's card geometry, figure taken over at least 100 seeds.
     - The slicer's input pair is 64 rvt fins a side. Its offset deck (``benches/slicer/slicer_offset.py``) gave 22.5 mV at ss_hot over seeds 1 to 100, run outside CI. ss_cold was not run, and the ``slicer_offset`` row is open.
   * - DR-3
     - The voltage and timing budgets each took the eye's full opening at its centre, so 0.13 UI off centre the eye is 63 to 95 mV high against 121 mV needed.
     - high
     - Both budgets apply together on the 1e-12 contour. Slow-corner targets of 170 mV and 0.50 UI. A decision inside the 20 mV sensitivity band counts as an error.
     - Open (``ber``), since the model is not built.
   * - DR-4
     - The scan keeps the proportional path on, so its bathtub carries loop dither that the statistical eye lacks, 2.3 to 3.2 codes at Kp 1/4. A full-range scan also steps ckd by 180 degrees in one write.
     - high
     - Outward walk of one code a word from a passing code, stopping at the first code above 1 % errors, scan gain 1/16, comparison against the statistical eye convolved with the scan's own phase histogram, magnitudes only.
     - Open (``margin_scan``).
   * - DR-5
     - 0.2 UIpp at 10 MHz and 200 ppm slew 0.3 code a word. With 4 to 5 words of latency a bang-bang loop at Kp 1/4 tracks to 0.13 to 0.21 UIpp against 0.11 UI budgeted.
     - medium
     - Latency at most 4 words from slicer decision to PI code, tracking Kp 1/4, and the timing budget carries the measured tracking error.
     - Open (``ber``, ``logic_bench``).
   * - DR-6
     - A fixed bias current with rscale loads cannot hold the CTLE output common mode in 0.45 to 0.52 V at both process extremes.
     - medium
     - Bias currents are made from vdd over a resistor of the loads' kind, so every drop is a fixed fraction of vdd.
     - ``agarin_bias``. The CTLE's design bench gave an output common mode of 0.457 to 0.510 V over the five corners, and the lane bench prints it at every corner.
   * - DR-7
     - A long run of ones drives the CTLE's low source down by 108 to 136 mV and the tail leaves saturation at 0.665 V, which the operating point does not show and which breaks superposition.
     - medium
     - Within 1 dB of compression for 200 mV a line, and headroom judged by the minimum tail Vds over the lane transient.
     - The lane bench prints the minimum tail Vds over its transient, and takes its pulse response about the balanced operating point. The agreement rows ``model_height`` and ``model_width``. Compression is 2.2 to 3.3 dB in the first cut, and the lane at tt shows a minimum tail Vds of 33 mV, below the tail's saturation voltage, so this finding is not closed.
   * - DR-8
     - A dwell of 65,536 words does not fit a 16-bit register, and 64 scan counts fill the whole address space.
     - medium
     - Dwell of 2^k words with k in a register, counts read through an index and a data register.
     - Open (``logic_bench``).
   * - DR-9
     - Centring from code 16 with 6 codes of skew and a 0.40 UI eye falls back to 16 although 18 to 26 pass.
     - medium
     - Probes at 16, 12, 20, 8, 24, 4 and 28, walk out from the first passing probe, centre of the passing run, cal_fail when none passes.
     - Open (``logic_bench``).
   * - DR-10
     - A 64-code scan of 65,536 words runs 52 to 84 minutes, outside the CI budget.
     - medium
     - Scan of about 20 codes, cost per word printed, a limit of 5 minutes, a full scan as a make target.
     - Open (``margin_scan``).
   * - DR-11
     - A signed width or agreement error meets a lone maximum only by being negative.
     - medium
     - Every error figure is a magnitude.
     - Tests of ``agarin.eye`` with unequal values in both orders.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - The lane compared data bits only, so swapped E90 and E270 outputs or an edge slicer captured one sample late pass every bench while the CDR cannot lock.
     - high
     - The lane takes the edge bits in the datasheet's bus order and counts as an error every edge bit that lies between two equal sent bits and differs from them.
     - Lane bench, ``prbs_tt_errors``.
   * - SR-2
     - From reset with 200 ppm, centring can hold the integrator after about 1024 words while it still lacks 0.08 code a word, and at scan gain the loop slips.
     - high
     - The integrator may be held only after the mean vote has stayed near zero for a stated window of at least 5 Kp/Ki words. Bring-up and scan are tested at +200 and -200 ppm.
     - Open (``logic_bench``).
   * - SR-3
     - With the transmitter off, both data slicers give 0 and the checker's prediction 0 xor 0 = 0 matches, so a dead link trains and scans as fully open.
     - high
     - A run of zeros at least as long as the PRBS order counts as loss of sync and as errors, lock requires transitions, and a constant-zero input is a logic case.
     - Open (``logic_bench``).
   * - SR-4
     - A model that decides 1024 words at a time cannot close a loop whose codes move every word with 4 words of latency.
     - medium
     - Only code-independent data (bits, jitter, noise, waveform segments) is computed in blocks, and each 16-bit word is decided with that word's codes. The CPU budget is set on that basis.
     - Open (``ber``, ``margin_scan``).
   * - SR-5
     - The demux-to-logic timing was undefined, so a fast-corner hold failure at the 2 GHz capture could pass a flow with generic input delays.
     - medium
     - The demux launches its bus on the ck2 edge opposite the logic's capture edge, and the flow's input delays come from the demux's measured clock-to-output delay at the slow and fast corners.
     - ``agarin_demux`` launches q on ck2 fall, about 10 ps after it at tt, which leaves about 240 ps to a capture on ck2 rise. The flow is open (``setup_slack_slow`` and the other flow rows).
