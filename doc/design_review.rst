Design review
=============

The plan was reviewed twice before design work, by reading and by arithmetic, with no circuit simulation, and again after the first lane and after the first full pass. Each finding below holds a failing case that was worked through the plan, the fix that the plan now carries, and the run or test that covers it. Findings whose part is not built yet name their open row in ``signoff/pending``.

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
     - Lane bench (``prbs_errors``, ``prbs_bits`` at every corner), whose error count includes every edge bit that contradicts two equal neighbours. Unit tests ``test_deser_bus_order`` and ``test_bbpd_votes_later_for_an_early_clock``. Logic bench case ``bus_order``, where a swapped slot ends in cal_fail.
   * - DR-2
     - A 24-fin input pair gives 27.7 to 28.6 mV at 3 sigma for the pair alone, and 65 % of 100-seed sets fail the 30 mV row once the latch adds 4 mV.
     - high
     - Input pair of at least 48 fins a side, latch and precharge devices sized for at most 4 mV rms, sigma from the corner's card geometry, figure taken over at least 100 seeds.
     - The slicer's input pair is 64 rvt fins a side. The ``offset`` bench gives 21.6 mV at ss_hot and 19.9 mV at ss_cold, magnitude of the mean plus 3 sigma over seeds 1 to 100 (``slicer_offset``, ``offset_seeds``).
   * - DR-3
     - The voltage and timing budgets each took the eye's full opening at its centre, so 0.13 UI off centre the eye is 63 to 95 mV high against 121 mV needed.
     - high
     - Both budgets apply together on the 1e-12 contour. Slow-corner targets of 170 mV and 0.50 UI. A decision inside the 20 mV sensitivity band counts as an error.
     - The time-domain model counts a decision inside the band as an error (``test_band_and_offset_close_the_single_cursor_eye``, ``test_error_rate_at_the_eye_edge_matches_the_statistical_eye``). The ``ber`` row of the ``model`` bench at every corner, which the planted CTLE bias-diode fault drives to an exponent of 0.30 to 0.31 at every corner.
   * - DR-4
     - The scan keeps the proportional path on, so its bathtub carries loop dither that the statistical eye lacks, 2.3 to 3.2 codes at Kp 1/4. A full-range scan also steps ckd by 180 degrees in one write.
     - high
     - Outward walk of one code a word from a passing code, stopping at the first code above 1 % errors, scan gain 1/16, comparison against the statistical eye convolved with the scan's own phase histogram, magnitudes only.
     - The walk and its stop rule are in ``agarin_scan`` (``test_margin_scan_stops_each_side_at_its_first_failing_code``, logic bench case ``register_port``). The model convolves with a recorded histogram and interpolates edges in log BER (``test_convolution_with_a_phase_error_histogram``, ``test_width_codes_interpolates_in_log_ber_from_either_side``). The ``margin`` bench at tt takes each code's bathtub from the phases recorded at that code and gives 0.015 codes of width error (``margin_scan``, ``signoff sim`` at commit ef62496), against 1.05 codes for the eye with no phase error.
   * - DR-5
     - 0.2 UIpp at 10 MHz and 200 ppm slew 0.3 code a word. With 4 to 5 words of latency a bang-bang loop at Kp 1/4 tracks to 0.13 to 0.21 UIpp against 0.11 UI budgeted.
     - medium
     - Latency at most 4 words from slicer decision to PI code, tracking Kp 1/4, and the timing budget carries the measured tracking error.
     - Latency of 2.5 words from capture to interpolator weights (``test_latency_from_capture_to_interpolator_code``). The ``model`` bench records the phase error of the closed loop under +-200 ppm and 0.2 UIpp, 0.15 to 0.19 UI peak to peak over the five corners, and its ``ber`` row.
   * - DR-6
     - A fixed bias current with rscale loads cannot hold the CTLE output common mode in 0.45 to 0.52 V at both process extremes.
     - medium
     - Bias currents are made from vdd over a resistor of the loads' kind, so every drop is a fixed fraction of vdd.
     - ``agarin_bias``. The ``slicer`` deck and the ``offset`` bench take the CTLE's own output common mode at the corner (0.457 V at ss_hot, 0.476 V at ss_cold), and the lane bench prints it at every corner.
   * - DR-7
     - A long run of ones drives the CTLE's low source down by 108 to 136 mV and the tail leaves saturation at 0.665 V, which the operating point does not show and which breaks superposition.
     - medium
     - Within 1 dB of compression for 200 mV a line, and headroom judged by the minimum tail Vds over the lane transient.
     - Compression is still 2.2 to 3.3 dB (``ctle_tran``), so the 1 dB target is not met. The model's pulse is now built from the full-swing step between settled levels, which carries the limiting, and the ``frontend`` bench shows 0.2 to 0.6 % height agreement at all five corners with at least 132 mV of tail Vds (73 mV above its saturation voltage at ss_cold). The lane bench prints the minimum tail Vds over its transient.
   * - DR-8
     - A dwell of 65,536 words does not fit a 16-bit register, and 64 scan counts fill the whole address space.
     - medium
     - Dwell of 2^k words with k in a register, counts read through an index and a data register.
     - Logic bench case ``register_port``: reset values, dwell exponent 16 at reset, a scan at 2^6 words a code and its per-code counts read through SCAN_INDEX.
   * - DR-9
     - Centring from code 16 with 6 codes of skew and a 0.40 UI eye falls back to 16 although 18 to 26 pass.
     - medium
     - Probes at 16, 12, 20, 8, 24, 4 and 28, walk out from the first passing probe, centre of the passing run, cal_fail when none passes.
     - Logic bench cases ``skewed_eye`` (offset 16 fails and its probe times out), ``small_eye`` and ``closed_eye``, and the unit test ``test_bring_up_centres_a_skewed_eye``.
   * - DR-10
     - A 64-code scan of 65,536 words runs 52 to 84 minutes, outside the CI budget.
     - medium
     - Scan of about 20 codes, cost per word printed, a limit of 5 minutes, a full scan as a make target.
     - The model costs 100 to 145 us a word and the exchange with Icarus 345 to 490 us, printed by the ``logic`` and ``model`` benches. The ``margin`` bench runs the scan at the fewest bits its row allows (2^16 words, 1,048,576 bits a code) over offsets 1 to 29 in 1.9 million words, at 99.6 and 353 us a word and 1283 CPU s in all (``signoff sim`` at commit ef62496). The 5-minute target is not met, because Icarus alone takes about 200 us a word. The full range 0 to 32 is ``make margin-full``.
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
     - The hold follows 5 Kp/Ki words of lock, and the integrator is loaded with the mean step when it starts. Logic bench cases ``bring_up_plus_200ppm``, ``bring_up_minus_200ppm``, ``gains_kp0_ki16`` and ``gains_kp4_ki8``, each of which fails a hold that comes earlier than 5 Kp/Ki words after run.
   * - SR-3
     - With the transmitter off, both data slicers give 0 and the checker's prediction 0 xor 0 = 0 matches, so a dead link trains and scans as fully open.
     - high
     - A run of zeros at least as long as the PRBS order counts as loss of sync and as errors, lock requires transitions, and a constant-zero input is a logic case.
     - Unit tests of the checker's zero runs, and the logic bench case ``constant_zero``, which ends in cal_fail with cause 2 (no transitions).
   * - SR-4
     - A model that decides 1024 words at a time cannot close a loop whose codes move every word with 4 words of latency.
     - medium
     - Only code-independent data (bits, jitter, noise, waveform segments) is computed in blocks, and each 16-bit word is decided with that word's codes. The CPU budget is set on that basis.
     - ``model.timedomain.LaneModel.word`` decides each word with its own codes and makes only bits and draws in blocks of 1024 words (``test_bus_words_carry_prbs7_in_the_datasheet_slots``, ``test_tracking_loop_follows_drift_through_code_wraps``).
   * - SR-5
     - The demux-to-logic timing was undefined, so a fast-corner hold failure at the 2 GHz capture could pass a flow with generic input delays.
     - medium
     - The demux launches its bus on the ck2 edge opposite the logic's capture edge, and the flow's input delays come from the demux's measured clock-to-output delay at the slow and fast corners.
     - The lane bench prints the bus launch about the nearest ck2 fall (``bus_launch_min_ps``, ``bus_launch_max_ps``, with tests in ``tests/test_lane.py``). On the lane waveforms of the clean-clone CI run of commit 91f9adf it was -0.01 to 9.94 ps at ss_hot and -0.59 to 5.34 ps at ff_hot, and the flow's SDC sets q's input delays to 9.94 ps (max) and -0.59 ps (min) on ck2 fall. The ``flow`` bench routes the logic with those delays, and its hold figures come from both corners (``hold_slack_slow``, ``hold_slack_fast``, open for other paths).

Review after the first lane
---------------------------

The first lane's netlists, its clean-clone sign-off run and the tt waveforms were read against the plan, and a reviewer with no part in the revision then worked cases through the revised plan by arithmetic. One finding of the return-loss budget came later, from the ``rl`` deck.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR-1
     - At ss_hot the data interpolator's curve found one rising crossing at code 63 in its fixed window, the lane bench raised, and the lane never ran there.
     - high
     - Each code is timed on its last two crossings before its code change, wherever they fall in the period. They must come within a period of the change, lie one period apart and agree within 0.5 ps.
     - Tests in ``tests/test_bench_pi.py`` (a crossing on the change, a missing cycle, a swapped edge, a garbled file). The ``pi`` bench at ss_hot and ff_cold, and the lane bench at ss_hot.
   * - LR-2
     - On long runs the CTLE's low source fell to 33 mV (tt) and 4.9 mV (ss_cold), and the superposition eye sat 21.4 % above the transistor eye at ss_cold. The size note claimed 116 mV of tail Vds at ss_cold.
     - high
     - The collapse came from the lane deck's rshunt of 10 Mohm on every node, which pulled the pad common mode from 0.466 V to 0.26 V at ss_cold through the channel's nodes. Front-end decks run without rshunt, the lane sets the largest rshunt that lets its operating point converge at each corner, and the model's pulse is built from the full-swing step between settled levels. The size note now gives the measured tail Vds.
     - The ``frontend`` bench at all five corners (height within 0.7 %, width within 7.8 %), and the lane's ``model_height`` and ``model_width`` rows at every corner.
   * - LR-3
     - The edge captures kept 8.2 ps (ff_cold) and 8.8 ps (ff_hot) on the hold side at offset 32, under 10 ps.
     - medium
     - The lane bench computes the worst capture margin over every edge code and offset from its own ts and td and the corner's two interpolator curves, and derives from it the offset clamp that the logic is given at bring-up.
     - Lane bench printout at every corner (``clamp_low``, ``clamp_high`` and the worst margins).
   * - LR-4
     - The datasheet's td (12 to 14 ps at tt) came from the divider bench, and the lane measured 22 ps.
     - medium
     - One td, measured in the lane transient.
     - Lane bench printout ``divider_td_ps`` at every corner, and the datasheet's capture table.
   * - LR-5
     - The lane's step averaged 0.4 ps because each clock edge was twelve PWL breakpoints, and the lane cost about 4.3 CPU seconds a bit.
     - medium
     - Sharp clock and data sources behind the bench's own 50 ohm and a shunt capacitor, with the 1 ps step limit kept. Every command bench prints its CPU seconds.
     - Lane bench printout of CPU seconds a lane bit, and the README.
   * - LR-6
     - ckd's duty-cycle error (+1.2 ps at tt) moves D180 off D0's trained point.
     - low
     - The model takes D180's and E90's own clock-pin rise, and the ``pi`` bench prints each output's duty-cycle error.
     - ``pi`` bench at its four corners (ckd -1.55 ps at ss_hot, +0.60 ps at ff_cold).
   * - RR-1
     - With a skewed eye, offset 16 sits on the eye's edge, checker sync before centring times out, and a good lane fails bring-up.
     - high
     - Checker sync is part of each centring probe, with its own time-out of 1024 words.
     - Logic bench case ``skewed_eye``: with 25 ps of data skew, offset 16 fails on the model, its probe times out waiting for sync, a later probe passes, and the offset trains to 7 against the model's passing centre of 7.5.
   * - RR-2
     - The hold needs 5 Kp/Ki words of lock, 327,680 words at Kp 1 and Ki 2^-16, beyond a fixed time-out, and Kp 1 with a full integrator steps 1.25 codes a word.
     - medium
     - Time-outs derived from the gains in force, and the phase step clamped to one code a word.
     - Logic bench cases ``gains_kp0_ki16`` (trained within 337,890 words) and ``gains_kp4_ki8``. Every case checks that no code moves by more than one a word.
   * - RR-3
     - Under 200 ppm the loop visits every edge code, and the two curves' INL difference changes the capture margin code by code.
     - medium
     - The lane bench takes the worst margin over every pair of edge code and offset in the clamp.
     - Lane bench printout at every corner.
   * - RR-4
     - A scan of 1.7 to 1.9 million words at 0.75 to 1.2 ms a word takes 21 to 38 minutes.
     - medium
     - A Verilog wrapper makes ck2 and takes both bus words of a 1 GHz word, so Python and Icarus exchange once a word, and both benches print the cost a word.
     - ``logic``, ``model`` and ``margin`` bench printouts (model 100 to 145 us, exchange 345 to 490 us a word, of which Icarus alone takes about 200 to 250 us). The ``margin`` bench scans within the reset clamp of 0 to 32, which the capture rows hold to 10 ps at every corner, so both 1e-4 edges (2.45 and 28.58 codes in the clean-clone CI run of commit e05b823) are resolved, and an edge left at a clamp end prints no width error (``tests/test_margin.py``).
   * - RR-5
     - The plan's CPU figures did not match the measured lane, and the block measurements were unbudgeted.
     - medium
     - CPU seconds from rusage in every command bench, ``minutes`` set for each bench, and the CI estimate beside the measured CI time in the README.
     - Bench printouts and the README.
   * - RL-1
     - The first review closed return loss at 11.4 dB at 8 GHz, leaving out cscale on the pad and the CTLE's input. The ``rl`` deck gave 9.78 dB at ss_hot and 9.65 dB at ss_cold.
     - high
     - A 460 pH series coil in each termination leg, with 2 ohm and 15 fF of assumed parasitics, chosen over a trimmed termination and a smaller CTLE pair by the return-loss study.
     - ``return_loss`` row at every corner (12.06 dB at worst, ss_cold), and ``make rl-study``.

Review after the first full pass
--------------------------------

Once every part existed, the whole design was read again: a clean-clone sign-off run, the schematics and their flattened netlists, the benches, and the RTL with a Yosys synthesis and an OpenSTA run at the slow corner. The logic, model and budget findings that the logic's restructuring answers are below. PL-1, AN-1, AN-3, AN-4 and PR-3 are answered by the junction areas, the clock buffer and the four-slicer benches, and AN-5 and PR-4 by the lane's start from the reset state, in the last rows. AN-2 and PR-1 are answered by the edge divider and the capture margins after setup and hold. The model's MD-1, MD-3 and MD-4 are answered by the margin rows at 1e-12, the word model's steps at each transition and the eyes on one time origin, in the last rows.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LG-1
     - The scan's 64 counts of 32 bits were reset flops behind a 64:1 read mux, 10,300 of 13,434 synthesised cells, and the routed 21,699 cells cost about 6,500 CPU s of flow.
     - high
     - 33 saturating 16-bit counts (offsets 0 to 32) in a store without reset, cleared by a mask of written codes at walk start and read through a registered index. Both clamp ends are limited to 32.
     - ``test_count_store_saturates_and_reads_unwritten_codes_as_zero``, logic bench case ``register_port``, and the ``flow`` bench's cell count and CPU seconds (11,622 routed cells and 6,266 CPU seconds in the flow run at commit 95d5527, against 21,699 cells and 6,542 CPU seconds before; the flow is still over its budget of 7,000 cells and 2,000 CPU seconds, which is on the pending list).
   * - LG-2
     - The scan's 33-bit add and 40-bit multiply-compare and the checker's 16-term popcount into a 33-bit add ran in one word, -3.38 and -1.96 ns at the slow corner.
     - high
     - Running sums of short adds with registered increments (``agarin_sum``) for the checker's error count, the scan count and 25 times it, the 1 % limit worked out at walk start, the checker's wrong bits registered before they are counted, and the dwell exponent capped at 16.
     - ``test_running_sum_adds_exactly_and_saturates``, the checker tests, and the ``flow`` bench's slack rows (the statistics' paths met in the flow runs of commits 991da96 and 95d5527).
   * - LG-3
     - The phase detector's vote was a 16-deep chain of increments in the half word between the pair registers and the vote register, -1.04 ns.
     - high
     - In the half word before its register the detector decodes the triples and sums each half of them, the second half negated, with the adders left to abc's speed mapping rather than the platform's full-adder cells. In the word only the two half sums are compared, and only the sign (vote_up, vote_down) goes to the loop. The transition count is registered a word later.
     - ``test_bbpd_votes_later_for_an_early_clock``, the latency tests, and the ``flow`` bench's slack rows (setup +44.5 ps at the slow corner and +210.4 ps at the fast one, each corner timed alone, in the flow run at commit 95d5527).
   * - LG-4
     - State, gain shift, step add, clamp, phase add, offset add and decode ran in one word, -2.15 ns, and one more register stage would break the four-word latency.
     - high
     - Registered gain magnitudes and three clamped step candidates from the previous word's integrator, every next value prepared for each of the three votes so that the vote only selects, the phase fraction split at bit 8 with the lower carry entering a word later, and the edge code moving by -1, 0 or +1. Each decoder prepares the signs of its code and both neighbours, and the weights are decoded on wck fall.
     - ``test_loop_moves_each_code_at_most_one_a_word``, ``test_pi_decode_matches_code_table``, ``test_latency_from_capture_to_interpolator_code`` (2 words to the codes, 2.5 to the weights, bound 4) and the ``flow`` bench's slack rows (met at both corners in the flow run at commit 95d5527).
   * - LG-5
     - The word reset was released on the ck2 rise that makes wck fall, which clocks the weight registers, and the SDC let each code group arrive 625 ps after its edge.
     - medium
     - A word-reset synchroniser on wck, released on the first wck rise, the word reset on control state only, the word reset taken out of the hold multicycle, and both code groups' output delays at 500 ps, so the sign-before-weight order is timed. The interpolator decoders are cleared by word_clear_n, the ck2 copy of rstb that is released while wck is stopped, so their falling-edge weight registers have no half-word recovery path.
     - The reset test (``reset_unknowns``), ``test_pi_decode_changes_sign_only_without_weight``, and the ``flow`` bench's hold rows (+29.1 ps slow, +17.5 ps fast, each corner timed alone, flow run at commit 95d5527).
   * - LG-6
     - A four-state simulation leaving CONTROL.run at 1 after reset never locks: the detector's history has no reset, so the lock streak stays unknown.
     - low
     - Stated in the logic reference with its remedy, clearing and setting run.
     - Nothing run here.
   * - MD-2
     - The scan's end codes were counted while the loop coasted on the held integrator, so their counts were not of a tracked phase, and the scan ran at 0 ppm only.
     - medium
     - During a walk the phase detector takes its data bits from a reference, so the proportional path stays on at every code. A short bench scans about 11 codes near the two edges at +200 ppm. ``make scan-lane`` runs the transistor lane at tt at the data offsets where the model's bathtub predicts a BER above 1e-1 and below 1e-9 on each side (doc/scan_lane.rst).
     - ``test_latency_in_scan_mode``, logic bench cases ``tracking_scan_plus_200ppm`` and ``tracking_scan_minus_200ppm`` (edge code within the drift-line bound of 3 codes; their end-code band is a listed miss), the ``margin`` bench and the ``margin_ppm`` bench (``margin_scan_ppm`` row).
   * - MD-1
     - ber_exponent printed its 1e-30 floor at every corner for both jitter amplitudes, so it showed no margin and no regression, and a fault had to close about 16 ps of the eye before the row moved.
     - high
     - Beside the locked exponents the model bench prints, for each closed loop, the shift of the loop's data phases early and late that keeps the BER at 1e-12 or below, and the threshold shift beyond the assumed offset and band that does the same, as the project's rows model_timing_margin, model_voltage_margin and their 0.35 UIpp pairs. It also prints the timing margin with 1 ps rms of clock-path jitter and with the interpolator's error after a one-code step, from a step deck at the corner, added to every word's phase.
     - The four margin rows at every corner (at least 12.7 ps and 76.9 mV in the clean-clone CI run of commit 7e5cd5e), and ``tests/test_model_margins.py`` (known margins on both sides in both orders, a shut eye, garbled histograms) and ``tests/test_pi_step.py``.
   * - MD-3
     - The word model moved each bit's whole pulse by its transmitter jitter, which put energy inside runs of equal bits (1.76 mV rms at the tt eye centre).
     - medium
     - The word model builds each slicer input from the step at each transition, v = sum (s_n - s_n-1)/2 u(t - t_n), with the step taken from the measured pulse. The statistical eye still applies transmitter jitter as a sampling shift. The clocked pulse's kickback ripple now moves with each transition's jitter, which stands on the pending list.
     - ``tests/test_model_steps.py`` (a jittered run of equal bits with no noise has no spread, the no-jitter waveform equals the pulse superposition, a single transition moves by its jitter), and ``margin_scan`` and ``margin_scan_ppm`` (0.184 and 0.215 codes in the clean-clone CI run of commit 7e5cd5e).
   * - MD-4
     - Model and transistor eyes were each folded on their own mean crossing and compared by magnitude, so a timing offset between them, which carries the RTL's codes to the lane, was never seen, and the pulse was taken with the slicers in precharge, without their kickback.
     - medium
     - Both eyes are folded on the model's time origin. The lane prints the signed offset of their centres, the heights at the trained phase (the data code on the curve plus the sampling instant) and the widths at +-40 mV, with the signed errors beside the magnitudes that model_height and model_width judge. The pulse is taken with the four slicers clocking on their own phases, with D0 at the noiseless eye centre of a first step with the slicers held.
     - model_height and model_width at every corner (at most 3.1 % and 11.9 %, centre offsets of -2.0 to +1.1 ps, in the clean-clone CI run of commit 7e5cd5e), and the tests of ``agarin/eye.py`` and ``agarin/pulse.py`` (a known signed offset in both orders, heights at a time and widths at +-40 mV with an offset, the clocked deck's phases).
   * - PR-2
     - The checker drops sync at 6 errors a word and needs 64 clean words to regain it, so it cannot be the detector's reference at a failing code.
     - high
     - ``agarin_prbs_ref`` is loaded from a clean word of the synchronised checker at the walk's home, runs free for the whole walk, drives the detector's data input and gives the walk's error comparison, one count a line error. With no clean word within 1,024 words the walk ends with cause 7.
     - ``test_reference_meets_the_data_in_the_same_word`` (PRBS7 and PRBS15, through a garbled stretch that drops the checker's sync) and ``test_latency_in_scan_mode``.
   * - PR-5
     - A +200 ppm scan inside the margin bench would add about 880 CPU s, and the plan's estimate put CI near 80 minutes before the later work adds anything.
     - medium
     - The +200 ppm width comes from its own short bench (two walks of about 5 codes at 2^14 words), and the README's cost section gives each bench's and fault's CPU seconds, the CI estimate and the room left for the later work.
     - ``margin_ppm`` bench printout and the README.
   * - AN-1
     - The bench clocks sat at a 0.525 V common mode with 0.35 V a side at every corner, so their high level was 0.70 V at the slow corners (vdd 0.665 V), and the interpolators' input tails kept their headroom only because of it. The clock drivers sat outside the energy figure.
     - high
     - ``agarin_ckbuf``, two CML stages on the lane's vdd biased from a fourth output of ``agarin_bias``, drives both interpolators from vdd down to 0.58 vdd. The bench clocks reach the buffer from vdd down to 0.5 vdd, following the corner's supply. Both interpolators step through their codes in one curve deck on the buffer, each with its own load, and each code dwells three cycles. A 1 pF capacitor on the interpolator's bias line keeps a code step from sagging the held tail gates, so the curve settles within those three cycles with junction areas.
     - The ``pi`` bench's tail headroom printout (data_tail_headroom_mv and edge_tail_headroom_mv), its rows at the slow and fast corners, ``test_levels_follow_the_supply_parameter``, the tail headroom tests of the curve measurement, and the lane's energy row, which counts the buffer because it is on the lane's vdd.
   * - PL-1
     - The plan said that ASAP7's cards have no junction section, so no device carried junction capacitance, although the specification asks for schematics simulated with junction areas. The cards run BSIM-CMG with BULKMOD = 1 and its default unit capacitances, which act through an instance's ADEJ, ASEJ, PDEJ and PSEJ.
     - high
     - The netlister writes all four on every FinFET from its fins and fingers (fin pitch 27 nm, contacted gate pitch 54 nm, 34 nm of diffusion between gates and 25 nm past the last, at most 3 fins a finger, diffusion shared between fingers), states the geometry in each netlist's header, and the benches' own devices carry the same values. Every row was run again. The slicer's resolve time then missed its limit, and its tail went from 7 to 16 fins (PR-3).
     - ``test_netlist_junctions`` (hand-worked areas, every device of a netlisted cell), ``test_bench_junctions`` (every FinFET line of the benches' decks), the drain capacitance deck (a 10-fin nmos_rvt drain from 0.113 to 0.250 fF, the rise equal to CJ A + CJSW P), and every row at every corner in the clean-clone CI run named in the README.
   * - AN-3
     - The resolve and offset benches drove one slicer from ideal sources behind 220 ohm with one neighbour, while in the lane four slicers share the CTLE's outputs and E90 fires 8 to 31 ps after D0, inside its evaluation.
     - medium
     - Both benches drive the slicers from the CTLE, with the termination and a pad source in front, and all four slicers on their own interpolator-like clocks over the clamp's offsets. The ``slicer`` bench prints the worst resolve time over offsets 0, 8, 16, 24 and 30 and E90's delay 1 mV past its thresholds. The ``offset`` bench prints the kickback's shift and gain against the same seeds idle, at the clamp's ends, and takes the 100 seeds at the worse end.
     - ``slicer_resolve`` and ``slicer_offset`` at both slow corners, with kickback_shift_mv, kickback_gain_offset0 and kickback_gain_offset30 printed beside them, and the offset bench's tests (known thresholds on a transistor deck at tt, the search in both directions, the paired shift and the worst offset in both orders).
   * - AN-4
     - Size notes contradicted the figures: the interpolator's INL note, its switch note and the CTLE tail note, which took the lower stacked device's vdsat from the whole stack.
     - medium
     - The notes state the figures of this design's runs, each naming its run. The lane prints the CTLE's upper tail devices' lowest Vds and Vds minus vdsat over the running words (ctle_upper_tail_vds_min_mv, ctle_upper_tail_headroom_mv), and the CTLE's tail note takes that figure.
     - Reading agarin_pi.sch, agarin_ctle.sch and agarin_slicer.sch against the ``pi`` and lane benches' printouts, and the tests of the lane's headroom figure.
   * - PR-3
     - Resizing the slicer for junction areas on the single-slicer deck would have been undone by the capture work, which judges it with the CTLE's drive, kickback and a small-input edge delay, and halving the input pair for speed would put the offset near 30.8 mV.
     - medium
     - The four-slicer benches and the small-input delay came first, and the slicer was sized once against resolve, offset and that delay together, on patched copies (``make slicer-sizing``): tails of 10, 14, 16 and 20 fins, a 14-fin tail with 24-fin latch NMOS, and 8-fin SR latch NMOS. The 16-fin tail was taken, and the input pair kept its 64 fins.
     - ``slicer_resolve``, ``slicer_offset`` and E90's small-input delay at both slow corners, the sizing study's runs in doc/failures.rst (Slicer), and ``studies/test_slicer_sizing.py``.
   * - AN-2
     - The capture margins ran from one 50 % crossing to the next, but the first TSPC rank needs its own setup and hold (7.0 and 3.8 ps at tt before junction areas), so 11.7 ps late at ff_cold was about 8 ps. The edge slicers' delay in them was the slowest of a few dozen lane decisions, while an edge slicer samples at the crossing.
     - high
     - Every capture margin takes off the flop's setup and hold, measured at each corner in the lane bench's own run (the demux's first rank and the edge divider's retiming flop, each by bisection in its deck). The edge slicers' slow delay is E90's delay 1 mV past its threshold, run at the lane's corner, and the chance that an edge decision at a transition is not out when its capture comes is printed (edge_unresolved_log10), from the regeneration time constant between 1 mV and 10 mV and the slope and spread of the lane's own crossings.
     - ``capture_early`` and ``capture_late`` at every corner over every edge code and the offsets 0 to 32, the lane bench's printout of each capture (first rank, retiming, ck2 rank spans), ``tests/test_codes.py`` and ``tests/test_capture.py`` (known windows, setup and hold taken off in the right direction, the worst in both orders, a known regeneration constant and crossing spread, garbled logs and inputs).
   * - PR-1
     - With setup and hold taken off, tt's late margin at offsets 28 to 30 fell to 10.8, 9.1 and 7.5 ps, so a legal clamp would end near 28 while the margin scan's high 1e-4 edge is at 27.8 codes. The margin bench took its clamp from a table typed from an earlier run, and centring took a clamp end that still passed for the eye's edge.
     - high
     - The capture moved, not the clamp. ``agarin_ediv`` retimes the data divider's ck4i and ck4ib on cke and ckeb, and the edge slicers' first demux rank runs on its phases, so every first-rank capture follows its own slicer's clock and only the retiming flops and the 2 GHz rank see the offset. Three inverters at the retiming flops' inputs centre their window over offsets 0 to 32, and three more before each pin inverter move the edge captures about 20 ps later in their window. The reset clamp is 0 to 32, and the margin benches scan within it, since the capture rows of the same sign-off run hold every capture to 10 ps over that clamp at every corner, so the typed table of tt margins is gone. The scan's status register reports a centring side that reached the clamp still passing (STATUS bits 6 and 7), and the lane and margin benches print it.
     - ``capture_early``, ``capture_late`` and ``margin_scan`` in the clean-clone CI run named in the README, ``test_centring_reports_both_ends_of_a_narrow_clamp`` and the skewed-eye centring test, ``test_clamp_is_the_reset_clamp_that_the_capture_rows_hold`` and the logic bench's register case (OFFSET_CLAMP reset 0 to 32).
   * - AN-5
     - The lane found its operating point only with rshunt on every node, chosen by corner name (100 Mohm at ss_hot and ff_hot, 300 Mohm elsewhere), which pulled the pad common mode low, and at the crossing ss_low_rc_hot the lane never started.
     - high
     - No node carries a shunt. The lane keeps its operating point and starts every TSPC flop and slicer SR latch in its reset state, worked out at switch level from the netlists for rstb low and the interpolator outputs low at t = 0: the nodes without a DC path and the latch outputs by .ic, the other flop nodes by .nodeset. The interpolator curve decks and the slicer resolve deck start the same way. ``make lane-crossed`` runs the lane at every crossed corner of the study that is not locked.
     - ``tests/test_reset_state.py`` (a small netlist with a known answer at both clock levels, a flop behind a toggle on the same clock, garbled and missing netlists, the lane deck without rshunt, the resolve deck's start against the generator), the lane at tt and ss_hot at commit 8697310 and 6a2078f, and the lane at all eight crossed corners that are not locked (``make lane-crossed`` at commit 89e1f58, doc/lane_crossed.rst): no errors in 140 or 141 bits at each, capture margins of at least 16.3 ps early and 14.3 ps late.
   * - PR-4
     - A supply ramp cannot start the lane, because the channel's 100 nF coupling capacitors charge through the vcm divider with a time constant of about 1.3 ms.
     - medium
     - The lane keeps its operating point, with the TSPC storage nodes at their reset state (AN-5).
     - As AN-5.
