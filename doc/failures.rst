Design failures
===============

Each failure met while designing the first lane, with its cause and the fix that was kept. Figures are from schematic runs in ngspice at the corner named.

Channel
-------

Negative inductance in the fitted ladder
   The first fit moved inductance from the lossless lines into the package loss cells, and their inductance came out at about -16 pH, because the package's internal skin inductance is large and its dielectric dispersion small. The .ac response looked right, but the transient diverged to 1e45 V at 0.78 ns and stopped with "timestep too small". The moved inductance is now clamped at zero, and a test holds every R, L and C of the ladder non-negative.

Segments resonating in phase
   With 24 board segments of 23.6 ps, the extra dielectric capacitance of each cell reflected in phase and cut a 3.7 dB notch near 20 GHz. Inductance is now moved from the T line into each cell to match it at 15 GHz, and segments are about 16 ps long, which pushes the residual resonance to about 30 GHz.

Coarse skin-effect fit
   Four poles from 100 MHz left the resistance up to 7 % low at 1 to 2 GHz (0.13 dB of loss and 0.7 % of pulse peak). Five poles from 10 MHz to 30 GHz bring the error to about 2 %.

CTLE and bias
-------------

Compression at full swing
   The CTLE compresses by 2.2 to 3.3 dB for 200 mV a line (``ctle_tran`` at the five corners), against the 1 dB target. The input common mode (0.7 vdd) equals the output common mode, so at +200 mV the high-side source rises towards its falling drain and the device enters triode. A more linear stage would lose DC gain, because the output common mode fixes I x R of the load. The model takes its pulse from the full-swing step between settled levels instead, which carries the limiting, and the ``frontend`` bench holds the model's eye within 0.7 % in height of the transistors at all five corners. The 1 dB target stays open.

Input capacitance and tail headroom of the first sizing
   A 1000-fin pair at 1.5 mA a side with 400 ohm degeneration loaded each pad with 62 fF at 8 GHz, mostly Miller capacitance, for a return loss of 9.0 to 9.9 dB, and left 0 mV of tail headroom at ss_cold. The pair is now 600 fins at about 1 uA a fin and 1 mA in all.

Tail headroom at ss_cold without a shunt load
   With only the two load resistors, the high-side device in triode pushed current through the low side and pulled its source down, leaving 32 mV of headroom at ss_cold. A 1 kohm resistor between outp and outn brings it to 56 mV and lowers the input capacitance from 37 to 27 fF, at the cost of DC gain (from +1.5 to -3.4 dB at ss_cold).

Zero and peaking across corners
   The zero sits at 2.0 GHz at tt rather than 2.5 GHz, because moving it up at the same peaking needs 1.5 times the degeneration resistance and the headroom at ss_cold. The R x C spread of the corners (0.77 to 1.27) moves the zero, so peaking is 10.6 dB at ss_cold and 7.6 dB at ff_hot, outside 8 to 10 dB. Not fixed in the first cut.

CTLE current below its budget
   The CTLE draws 1.09 mA at tt instead of about 3 mA. Input capacitance caps the pair near 600 fins and headroom caps the current a fin, and the DC gain depends on the gain per unit current rather than the current.

Comparison operators in a bench
   In ngspice's control language, ``>`` and ``<`` inside ``let`` and ``if`` are taken as file redirection, so a flag line wrote stray files. The benches use ``gt`` and ``lt``.

Slicer
------

Latch offset of the first cut
   With a 48-fin lvt pair, a 32-fin tail and 8-fin latch devices, the devices other than the input pair gave 9.9 mV rms at ss_hot, because the cross-coupled NMOS carried 0.44 to 0.58 of its own sigma to the input. An rvt 64-fin pair, rvt 32-fin latch NMOS and a 7-fin tail let the pair integrate longer, which brings them to 3.7 mV rms.

Resolve time after the offset fix
   The slower integration raised the resolve time at ss_hot from 28 to about 42 ps, 11 ps of it in the NAND SR latch. An slvt latch of 5 fins recovers about 5 ps (41.2 ps at ss_hot).

Alternating decisions in the offset sweep
   The previous decision moves the next threshold by up to about 1 mV, so a sweep read 000000010101. A clearing cycle before every point cost 774 CPU s for 100 seeds at ss_hot. Each sweep now rises after one clearing cycle at -64 mV and takes its first high decision, with a low decision more than 2 mV above it failing the bench, which gives 21.6 mV on the same seeds for about 320 CPU s.

Offset operating point at ss_cold
   With 50 slicer copies in one deck and the clock low at time zero, the SR latches sat at their balance point and the operating point failed at ss_cold (``offset`` bench, exit code 1). The clock now starts high, so every copy has decided the clearing level, and the deck sets rshunt = 10 Mohm.

Clock edges too fast in the slicer benches
   An 8+5-fin clock inverter gave 8 to 9 ps edges once the clock load was smaller. A 2+2-fin inverter gives 15.9 ps at tt and costs about 1.5 ps of resolve time.

Resolve time with junction capacitance
   Once every FinFET carried its junction areas (merge of the junction work at commit 513ad0c), the first pass's single-slicer deck gave 51.0 and 54.2 ps at ss_cold and ss_hot, against 36.4 and 39.2 ps without them and a limit of 45 ps. The four-slicer bench driven by the CTLE gives 52.0 and 55.8 ps. At ss_hot and offset 16, D0 takes 36 ps from its clock to the half-rail fall of outp or outn, 19 ps of it before xn or xp reaches half rail, and the NAND latch then takes 12 ps for a rising q and 20 ps for a falling one, which needs qb to rise first. The 7-fin tail discharges the junctions of the 64-fin pair and the 32-fin latch NMOS at xn and xp, and those of the latch at outp and outn. The attempts below were made on patched copies of the netlist (``make slicer-sizing``), and the tail of 16 fins was adopted.

Tail sweep and a latch NMOS of 24 fins
   Tails of 10, 14 and 20 fins gave 48.3, 43.1 and 39.1 ps at ss_hot and offset 16 (the breakdown deck at commit f94e1d6), and a 14-fin tail with 24-fin latch NMOS 41.7 ps. Over seeds 1 to 20 with the neighbours idle at ss_hot, the offsets grew from mean 4.36 and sigma 7.18 mV to 5.85 and 7.62 (14 fins) and to 6.69 and 7.72 (20 fins). With 14 fins the full ``slicer`` bench gives 43.2 ps at ss_hot and 39.0 ps at ss_cold, 1.8 ps inside the limit, which leaves too little for the capture work's changes.

SR latch NMOS of 8 fins
   The four NMOS of the NAND latch at 8 fins in place of 5 gave 57.3 ps at ss_hot and offset 16, against 55.8 ps. The falling q gains less than the larger gates at outp and outn cost the StrongARM.

Tail of 16 fins
   With the tail at 16 fins and nothing else changed, the ``slicer`` bench gives 41.56 ps at ss_hot and 37.29 ps at ss_cold, and E90 resolves 1 mV past its thresholds in 51.7 and 48.8 ps, inside the half period (``signoff sim`` at commit 1ccad62, schematic). The ``offset`` bench of the sizing study, with the three-round search of that time, gave 23.96 mV at ss_hot and 20.61 mV at ss_cold (100 seeds), against 21.8 and 19.6 mV on the first pass's single-slicer bench with the 7-fin tail. The larger tail spends its current sooner, so the pair integrates for less time and more of the latch's mismatch reaches the input. This sizing is in the schematic from commit 1ccad62.

Edge slicer at a small input
   At 1 mV past its thresholds after a low and after a high decision, E90 takes 58.6 and 65.1 ps at ss_cold and 63.2 and 71.0 ps at ss_hot for a rising and a falling q. Past 62.5 ps the latch has not resolved when its clock falls, and q moves on the precharge edge. The thresholds themselves move with the previous decision, by +-0.30 mV at ss_cold and +-1.34 mV at ss_hot. The capture timing takes these delays. A 16-fin tail brings them to 49.1 and 54.1 ps (falling q) with thresholds of +-0.22 and +-2.9 mV.

SR latch left between the rails
   At ss_hot with the neighbours firing at offset 30, one offset seed's decision at its threshold left q at 0.31 V from 70 ps after its clock until the next clock. When the StrongARM has not resolved as its clock falls, precharge lifts both inputs of the NAND latch and leaves it at its balance point. In the lane such a bit reaches the demux's first rank undecided. Not mended. The offset bench reads such a decision by its side (see Benches and tools).

Kickback scales the offset
   With the neighbours firing at offsets 0 and 30, each seed's offset grows by 10 and 13 % at ss_cold and by 4 and 7 % at ss_hot (the slope against the same seed idle, seeds 1 to 20), while the mean moves by at most 0.42 mV. At offset 16 neither changes. A neighbour that fires with D0 (E270 at offset 0) or a few picoseconds after it (E90 at offset 30) sees the same input and kicks it back in the direction of its own decision while D0 regenerates. sigma3_mv is taken at offset 30, 21.1 and 22.6 mV against 19.6 and 21.8 mV on the first pass's single-slicer bench.

Phase interpolator
------------------

Slow bias recovery after a code step
   The first core chose the sign through two NMOS pass switches in series on the bias lines. After a code step the active bias line dropped 15 mV and took about 150 ps to recover, so the clock edge still moved three cycles later, and the run cost 22 s a nanosecond. The sign select moved to polarity muxes at the inputs, with one slvt pass switch a unit, which settles within a cycle and halves the run time.

Tails in triode
   With 32-fin pairs and 12-fin units, the tail node sat at 0.10 V against a saturation voltage of 0.12 V, and the supply current moved 16 % with the code. 96-fin pairs, 24-fin units and a 32-fin diode leave at least 72 mV of headroom at ss_hot, and the current moves about 3 %.

Output time constant too short
   With about 60 fF on each load (22 ps), the steps ranged from 1.4 to 2.7 ps and the tt curve did not settle. 100 fF (29 ps) gives an INL of 3 degrees at tt.

Curve run too long
   One transient a code took about 40 minutes a curve, much of it at the clock sources' breakpoints, and one transient stepping through the codes with 13 breakpoints an edge took about 6 minutes. Sharp clock sources behind an RC, 1 ps code steps behind 1 kohm and 10 fF, and only the measured vectors saved bring the data curve to 220 CPU s and the edge curve to 119 s at ff_cold on a loaded machine (``pi`` bench). Codes still dwell three cycles, because the core needs more than 100 ps to move and the CML-to-CMOS self-bias leaves a 0.2 to 0.4 ps tail after each step.

Curve not settled with junction areas
   With junction areas on every device and three cycles a code, the pi bench at ss_hot stopped with "code 60: arrival moves by 0.57 ps, not settled". When the first crossing after a code change falls just past the 5 ps guard, the code is timed on the crossings about 130 and 255 ps after the change. A one-off deck held codes 59, 60 and 61 for eight cycles each with internal nodes saved (schematic at commit 59259ab, 75 CPU s at ss_hot, the changes below on copies of the block). After the step to code 60 the new tail gate charged from the bias line within the first cycle, and the line sagged by 1.9 mV on average over that cycle. The held tail gates followed it through their 1-fin switches, which pass the bias with about 0.3 V of gate drive, and the core current was still about 9 uA low in the next cycle, 1.2 mV of common mode on each output. Both AC-coupled converter inputs took that step, and the converter's self-bias restores them over several cycles. The ckp rise 130 ps after the change therefore came 1.2 ps before the next one (1.5 ps at ss_cold) and then overshot its final arrival by 0.3 ps, while the code nets, the new gate and the differential output had settled. The junction areas load the tail-switch gates and code nets, which the wire-load study had already found slow at 0.30 fF (see Interpolator settling at 0.30 fF).

   The same decks were run on three changes, with the code changes moved so that the first timed rise came about 130 ps after its step, the earliest that the bench times. The table gives the difference between the two timed rises of code 60 (ss_hot) and code 61 (ss_cold), where the bench allows 1.0 ps. The screen is ``pi_settle.py --screen`` at ss_cold (codes 52 to 3 and 22 to 35, three cycles a code, all four edges).

   .. list-table::
      :header-rows: 1

      * - Change
        - ss_hot (ps)
        - ss_cold (ps)
        - Screen at ss_cold (ps)
      * - None
        - 1.20
        - 1.48
        - not run
      * - Cbias 1 pF on the bias line
        - 0.29
        - 0.47
        - 0.85
      * - Cbias 300 fF
        - not run
        - 0.53
        - not run
      * - Cbias 1 pF and 2-fin Nion and Nqon
        - 0.05
        - 0.11
        - 0.58

   The capacitor holds the line, so the held gates no longer sag. A 300 fF capacitor did nearly as well, because the rest comes from the new gate charging through its 1-fin switch, which the 2-fin switches shorten. The capacitor alone was adopted (commit bdc54c9). It carries no DC current and leaves the operating point, the supply current and the load on the code pins (4 fins each) as they were, while the 2-fin switches raise that load to 5 fins and, in the wire-load study, were the change that kept the lane's operating point at ss_hot from converging. With the capacitor the pi bench (``signoff sim``, schematic, both curves of 64 codes, three cycles a code) met every row at the four corners below, at commit bdc54c9 for the fast corners and on the same netlist before it was committed for the slow ones. The worst settle is the largest distance of a timed crossing from its code's mean over the four edges of both curves, where the bench allows 0.5 ps. The worst timed arrival lies within 0.42 ps of its mean at ss_cold (ckn rise, code 33), so the 0.5 ps check passes with little margin there, and the worst codes now follow the quadrant changes, where a pair takes its first unit.

   .. list-table::
      :header-rows: 1

      * - Corner
        - INL data / edge (deg)
        - Reversals
        - Tail headroom (mV)
        - Worst settle (ps)
        - CPU s (data / edge)
      * - ss_cold
        - 3.51 / 3.50
        - 0
        - 89.7
        - 0.42
        - 498 / 348
      * - ss_hot
        - 3.23 / 3.22
        - 0
        - 76.6
        - 0.25
        - 537 / 427
      * - ff_cold
        - 6.83 / 6.84
        - 0
        - 153.4
        - 0.08
        - 568 / 413
      * - ff_hot
        - 5.29 / 5.29
        - 0
        - 136.7
        - 0.08
        - 409 / 314

   The operating point of the lane deck at ss_hot (one-off decks cut from the lane bench's deck, its rshunt of 100 Mohm, edge and data codes 6 and 21 and 7 and 22, ``.op`` only) converged by source stepping after both gmin methods failed, as it does without the capacitor, with the pad at 0.431 V in both. The 2-fin variant converged there as well.

   The 2-fin switches on top of the capacitor were kept as a patch and adopted later for the doubled wire load (see Interpolator settling at 0.30 fF with junction areas). On the pi bench at the slow corners (schematic, both curves of 64 codes, 728 and 776 CPU s) their worst settle was 0.29 ps at ss_cold and 0.28 ps at ss_hot, with INL of 3.33 and 3.32 degrees at ss_cold and 3.18 and 3.16 at ss_hot, no reversal, and tail headroom of 85.4 and 73.8 mV, 4 and 3 mV less than with 1-fin switches. They were not run at the fast corners.

   The remaining worst codes, 1 and 33, are the first steps after a quadrant change, where a pair that carried no unit takes its first one. A trace of codes 0, 1 and 2 at ss_cold (one-off deck, schematic, 62 CPU s) showed that pair's idle tail node at 445 mV, 82 mV above its level with one unit, so the new unit spent part of the first cycle discharging it. The output common mode rose by 2 to 3 mV over that cycle, and the converter inputs were still 1.2 mV below their final level in the next one. A small standing current on each pair's tail, or a converter that does not see the common mode, would address it. Neither was tried.

Clock buffer
------------

Bench clocks above the supply
   The bench clocks reached both interpolators directly at a 0.525 V common mode with 0.35 V a side at every corner, so their high level was 0.70 V at the slow corners, where vdd is 0.665 V, and the interpolators' input tails kept their headroom only because of it. The clock drivers also sat outside the energy figure. ``agarin_ckbuf`` now drives both interpolators from the lane's vdd, and the bench clocks reach it with levels that follow the corner's supply.

Buffer pairs of 48 fins
   With 48-fin input pairs, the buffer's own tails kept only 46 mV above vdsat at ss_hot, because the bench clocks' common mode falls to 0.499 V there. 96-fin pairs keep 98 mV (``pi_operating_point``, schematic).

Half the supply of clock swing
   Loads of 583 ohm give the interpolators 0.5 vdd a side, the swing of their own loads and of the bench clocks. It lowered the common mode at the interpolator inputs, and the input tails kept 53 mV above vdsat at ss_hot over the data curve, against 77 mV with 490 ohm (0.42 vdd), with no better settling. 490 ohm was kept, and the interpolator's pairs still steer 90 % of their current at 0.25 V of input at ss_hot.

Curve not settled behind the buffer
   The first pi bench at ss_hot with the buffer and junction areas (``signoff sim`` at commit 10a5691) stopped with "ckp rise, code 60: arrival moves by 0.57 ps, not settled". A one-code step still moves the arrival by about 1 ps in the second cycle after the change. Where the first crossing after a change falls just past the 5 ps guard, a code held three cycles is timed on the crossings one and two cycles after its change. The buffer's delay moved that alignment from code 0, which settles for eight cycles, to codes 60 to 62. With the earlier fixed 0.70 V clocks and no buffer, the data curve on the same netlists failed at code 63 with 25 ps clock edges (0.55 ps) and passed with 20 ps edges (0.43 ps), so the margin was already small. Swing and edge rate did not help. Each code then dwelt four cycles, and at ss_hot the curves met every interpolator row (3.19 and 3.16 degrees of INL, no reversal), at 660 and 504 CPU seconds for the two curves. The dwell is back at three cycles, and the interpolator settles within it with a capacitor on its bias line (see Curve not settled with junction areas).

A capacitor in place of the other interpolator
   The curve decks first hung a 10 fF capacitor a net on the buffer in place of the lane's other interpolator. Against a real interpolator at code 8, it moved the data curve's arrivals by 2.6 to 2.8 ps at tt, and a 3 fF capacitor still left 0.36 ps at code 0 against 0.10 ps at code 16, because the real input also couples the I and Q clocks through its core. The curve decks now carry the other interpolator, which costs about 60 % more CPU a curve (33 against 21 CPU seconds on a two-code run at tt).

Divider and demultiplexer
-------------------------

Operating point of the TSPC stages
   With static clocks, the storage nodes of a TSPC stage have no DC path, and ngspice failed gmin stepping, source stepping and the transient operating point. The block benches skip the operating point (``uic``) and hold reset for the first nanosecond. The lane cannot start from zero, because the channel's coupling capacitors would take microseconds to charge, so every lane deck sets ``rshunt``, a resistor from every node to ground. 1 Gohm was enough at tt, but the operating point still failed at ss_hot and ff_hot on the internal nodes of the gate-only load devices. 10 Mohm converges at all five corners. The data interpolator's curve bench loads the interpolator with the real divider, so it takes the same option, after its operating point failed at ss_cold and ff_cold in the first CI run. It draws at most 70 nA a node, against microamperes in every device, and moves a 1 fF storage node by about 4 mV in the 60 ps it holds a bit.

Mismatched complementary phases
   In the first cut, ck4i and ck4ib differed by 4.4 ps at tt and ck4q was 5 ps early, because one storage node also drove its own input and another net carried two inputs. Gate-only copies of those loads on every matching node bring the spread to 0.2 ps between complements and 1.4 ps across the four phases.

Divider delay too long for the edge captures
   A three-inverter output chain gave a td of 21 to 23 ps at tt, which left about 10 ps on the hold side of the edge captures at offset 32 (margin = ts - td - hold). One inverter from each storage node to its pin, with a separate small inverter for the divider's own nets, gives 12 to 13 ps.

Late capture margin at ff_cold with junction areas
   With junction areas and the 16-fin slicer tail the lane at ff_cold missed capture_late: 9.28 ps at the clamp's end (offset 28) against 10 ps (``signoff sim`` of ``lane`` at commit 1ccad62, schematic, 142 bits), and 9.35 ps with both interpolator curves from one deck. The late margin runs from the latest capture to the fastest change of the next edge decision, so it shrinks when the slicer gets faster or the divider slower. The larger tail took the edge slicers' fastest clock-to-output from 16.75 to 15.00 ps, and the junctions took the divider's longest td from 9.89 to 10.64 ps (CI run of commit 1743342 against the run above). Two attempts were run on patched copies of the schematics (``studies/capture_timing/attempt.sh``, lane bench at ff_cold and ss_cold). The NAND SR latch at 4 fins a device in place of 5 slowed the fastest clock-to-output by 0.44 ps and gave 9.79 ps, still a miss. 12-fin stage-3 pull-downs and 14-fin pin inverters in the divider's four 4 GHz flops, in place of 8 and 10, took td at ff_cold to 7.51 to 8.94 ps and gave 10.94 ps, with the early margin at ss_cold at 13.02 ps, and were adopted. The study keeps the first pass's divider as the attempt ``div_first_pass``.

First-rank aperture too wide
   The first-rank flop needed 8.9 ps of setup and 5.3 ps of hold at tt, and 11.1 ps of setup at ss_cold, which left 9.3 ps on the setup side with a 55 ps slicer delay. A 4-fin first-stage pull-up and a 4-fin second-stage pull-down give 7.0 and 3.8 ps at tt and 8.9 and 4.5 ps at ss_cold.

Capture margins that left out the flops and moved with the offset
   The capture margins ran from one 50 % crossing to the next, but the first-rank flop needs 8.8 ps of setup and 4.6 ps of hold at tt with junction areas (``setup_hold`` deck, this design's netlists), and the edge slicers' delay in them was the slowest of a few dozen lane decisions, while an edge slicer samples at the crossing. The edge slicers were captured on the data divider's phases, so their windows moved with the data offset. Taking setup and hold off would have left tt's late margin at offset 30 near 7.5 ps, so the logic's clamp would have ended near 28, next to the margin scan's high bathtub edge at 27.8 codes. The edge slicers' first demux rank now runs on ``agarin_ediv``, which retimes the data divider's ck4i and ck4ib on cke and ckeb, so each slicer is captured a half period after it fires on its own clock. The capture margins take off each corner's setup and hold, measured in the lane bench's run, and the edge slicers' delay 1 mV past their threshold. Only the edge divider's retiming flops and the 2 GHz rank still see the offset. At tt the worst first-rank margins are 23.9 ps early (E90 and E270) and 67.8 ps late, the retiming keeps 18.2 ps of setup at offset 32 and 21.5 ps of hold at offset 0, and the clamp widens to 0 to 32 (``signoff sim`` of ``lane`` at commit 90dc81f, schematic, 141 bits).

Edge divider's setup and hold search stopped at its limit
   The first edge divider had two inverters at its inputs. Its setup and hold deck gave 22.8 ps of setup and -0.8 ps of hold at the ck4ib pin at tt, which with the data divider's td of about 9 ps leaves under 10 ps of hold at offset 0 and about 30 ps of setup at offset 32, so two more inverters went in. With four, the lanes at ss_cold and ss_hot gave the flop 41.9 and 48.7 ps of setup at its pin, which leaves about 1 ps of setup at offset 32 at ss_hot, because the inverters slow down with the corner while the window does not. Three inverters, with a 4-fin stage-1 pull-up in the flop, give 24.8 ps of setup and -8.1 ps of hold at tt, 34.7 and -13.2 ps at ss_hot and 18.1 and -5.4 ps at ff_cold (the deck at each corner on this design's netlists), about 14 ps of setup at ss_hot and 12 ps of hold at ff_cold at the ends of the offset range. The setup and hold deck, copied from the demux's, then reported that its hold bisection found no boundary, because with 20 ps of input delay the flop still takes the right value when the data returns 20 ps before the clock, the deck's assumed failing point. At ss_hot it still ran out with -45 ps. The edge divider's deck searches from -100 ps to +20 ps for setup and from +60 ps to -85 ps for hold, the shortest data pulse its source can make, and finds 33.8 ps and -11.7 ps at its ck4ib pin at tt.

Two-flop ring with two stable states
   A divider whose two flops sample each other locks at both high or both low if the two reset releases fall in different ckd cycles. This was seen on paper before simulation. fi is a self-toggling divider and fib its copy.

Results lost in the setup and hold deck
   Each ``reset`` and ``run`` in an ngspice control loop opens a new plot, so vectors were lost and the first deck printed placeholder values. Results are kept in control variables.

Divider order after reset in the study's divider deck
   In the crossed-corner study's runs at commit 1576dc6 (the circuits of df3fdec), the divider deck's order check failed at all ten corners where it ran, the four locked corners among them. It asks for ck4q's first rise after reset to come 62.5 ± 20 ps after ck4i's and for ck2 to fall within 62.5 ps after that rise. ck2 fell 143 to 158 ps after it at eight corners, and at ss_cold and ss_low_rc ck4q first rose 187.6 ps after ck4i. The settled phases and delays met the deck's bounds, and the lane ran without error at every corner where it ran. Whether the divider or the deck's expectation of the first edges is at fault has not been found, and nothing has been changed.

Lane
----

Deck-wide rshunt pulled the pads down
   The lane gave a minimum CTLE tail Vds of 33 mV at tt and 4.9 mV at ss_cold, and its superposition eye sat 21.4 % above the transistor eye at ss_cold. The deck's rshunt of 10 Mohm puts a resistor on each of the channel's several hundred nodes a line, which loads the termination's vcm divider and pulled the pad common mode from 0.466 V to 0.26 V at ss_cold. Operating points at rshunt 1e7 to 1e11 moved the pad from 0.260 to 0.4655 V. The front-end decks now run without rshunt, the lane sets the largest value whose operating point converges at each corner, and the ``frontend`` bench gives 132 mV of tail Vds and a 0.56 % height error at ss_cold.

Interpolator curve window at ss_hot
   The curve bench timed each code over two whole periods ending at its code change and expected exactly two rising crossings. Over 64 codes the arrival sweeps the whole period, so at ss_hot a crossing at code 63 drifted across the window edge, one crossing was left, and the lane did not run at that corner. Each code is now timed on its last two crossings before its change, wherever they fall, which must come within a period of the change, be one period apart and agree within 0.5 ps. The ``pi`` bench at ss_hot timed all 64 codes of both curves with no reversal, and the lane ran there.

E270 demux on the wrong 4 GHz phase
   The lane top first gave the E270 demux ck4 = ck4q and ck4b = ck4qb, which puts its 2 GHz rank on its first-rank change. The demux bench showed the clash, and the first transistor lane at tt, read in the corrected bus order, had no data error in 141 bits and 23 errors in 70 checked edges. E270 now takes ck4 = ck4qb, like D0, and its q[0] holds the edge after the previous word's last data bit, which the bus order states.

Pulse response from a resting level
   The first pulse response rested at the 0 level before the pulse. The coupling capacitors centre that level at zero differential, so the pulse swung the CTLE from zero to twice the data amplitude, where it limits. The noiseless eye came out at 169 mV and 0.62 UI against 357 mV and 0.93 UI on the transistors, 53 % and 33 % apart. The pulse is now the difference of a positive and a negative half pulse about the balanced operating point, which gives 336 mV and 0.88 UI on the same run (6 % and 5 % apart).

Eye folded on the model's crossing
   The transistor eye was first folded on the noiseless eye's window, and the run stopped when the transistor eye was still open at the window's edge. It is now folded on its own mean crossing, the one nearest the model's, so the bits stay aligned.

Eye window too tight for a clean eye
   At ss_cold the transistor eye's crossings were tighter than one fold step, so the eye was still open at the last phase of the window and the measurement stopped the lane bench. The fold now takes one more sample, at the next UI's start, which closes the window for the width but is never taken as the best phase. Rerun offline on that CI run's waveforms, ss_cold gives 141 bits with no error and a 336 mV, 0.95 UI eye, and tt and ff_hot give the figures they gave before.

Lane time-out at ff_cold
   The cold corners' interpolator curves took about 14 minutes with five corners sharing the machine, and the ff_cold lane reached the bench's 40-minute limit. The limit is now 60 minutes.

Lane cost
   A lane of 199 UI costs about 2 CPU minutes a nanosecond at tt, against about one CPU second a bit planned. Each time step costs about 13 ms of device evaluation for roughly 950 BSIM-CMG devices, and steps average 0.4 ps. Fewer breakpoints in the clock and data sources and a shorter latency window cut the run from 15.9 to 12.4 ns. The cost is not fixed yet.

CI over its hour with one curve transient a corner
   The clean-clone CI run of commit a705947 passed every row in its sign-off phase (45.5 minutes) but ran past 60 minutes in all. With both interpolators in one curve transient, a corner's curves cost about 520 CPU s in one ngspice process, so the interpolator fault, which the sign-off runs two corners at a time, took two waves of about nine minutes after the rows. The lane's block measurements were the same single process at every corner. The codes now run in two transients side by side (0 to 31 and 32 to 63), each settling from its own operating point, which takes the curve time at a corner to about half for 5 % more CPU (544 CPU s at ss_hot, ``signoff sim`` of ``pi`` at commit eedbf52), with INL 3.22 and 3.20 degrees against 3.20 and 3.19. The same run's ``make test`` also failed, because two attempt patches of the sizing studies no longer applied to the slicer after its notes were rewritten; they are written against the current schematics again.

Interpolator fault stopped the pi bench
   In the clean-clone CI run of commit eedbf52 every row was met (37.4 minutes of sign-off, 47.5 minutes in all), but the planted fault ``pi_unit_wrong_gate`` was not counted as caught. At ss_hot the faulty curve's code 17 moved by 0.50 ps between its timed cycles, over the settling check, and the curve measurement raised an error, so the bench gave no figure at that corner and the sign-off took the run as a crash, although the other three corners printed 2 reversals. Settling is now a pair of rows of the pi bench (pi_data_settle and pi_edge_settle, at most 0.5 ps at every corner), so an unsettled code fails its row and the other figures are still printed. The block measurements that the lane, model and margin benches read keep the check as an error.

CI over its hour with the margin bench waiting on the lane
   The margin bench first took its clamp from the lane bench of the same run at tt, reading the lane's figures from the run's store and waiting on its lock. In the clean-clone run of commit df3fdec the margin bench then held one of the sign-off's eight job slots idle for about 30 minutes, while the five lanes (now with the flop decks and the small-input runs, about 1,900 CPU s each) and the two offset benches held the other seven. The flow, which comes after them in the sign-off's order, started only 37.5 minutes into the run, against 21 to 27 minutes before, so the run would have ended past 60 minutes and was stopped. The margin benches now scan within the logic's reset clamp, which the capture rows of the same run hold to 10 ps at every corner, and the demux's setup and hold deck lost the second demux it carried as clock load, which halves its cost and matches the lane, where each 4 GHz phase drives one demux.

Lane that did not start at the hot crossing
   The lane deck set rshunt by corner name (100 Mohm at ss_hot and ff_hot, 300 Mohm elsewhere), because the TSPC storage nodes have no DC path at the operating point. At the crossing ss_low_rc_hot (ss transistors, 0.665 V, 125 °C, rscale 0.85, cscale 0.90) the lane never started with 300 Mohm: dynamic gmin, true gmin and source stepping all failed with singular matrices at TSPC devices (design review AN-5). On the current netlists an operating-point deck cut from that corner's lane deck converged with 300 Mohm only by source stepping, after both gmin methods failed. The shunt also pulled the pad common mode low through the channel's several hundred nodes a line. A supply ramp cannot stand in for it, because the channel's 100 nF coupling capacitors charge through the vcm divider with a time constant of about 1.3 ms. The lane now carries no shunt and keeps its operating point, with every TSPC flop and slicer SR latch in its reset state. The state is worked out at switch level from the netlists for rstb low and the interpolator outputs low at t = 0 (``agarin.reset_state``). The nodes without a DC path and the latch outputs are set by .ic and the other flop nodes by .nodeset, and the operating point then converges by dynamic gmin stepping. The interpolator curve decks and the slicer resolve deck start the same way, and the divider, demux and setup-and-hold decks keep their ``uic`` start with reset held. The lane then ran with no errors at tt, ss_hot and ss_low_rc_hot (``signoff sim`` of ``lane``, schematic, at commit 8697310 for tt and 6a2078f for the others, 141, 137 and 141 bits). Against the clean-clone CI run of commit c0d0857, the pad common mode rose from 0.479 to 0.490 V at tt and from 0.431 to 0.477 V at ss_hot. At ss_hot the eye height fell from 349.3 to 315.7 mV, its error against the model from 8.3 to 1.5 %, and the CTLE's upper tail headroom rose from 33.5 to 65.8 mV. At tt the early capture margin fell from 30.8 to 23.5 ps, because E90's slowest decision after its clock rose from 38.3 to 49.3 ps. ss_low_rc_hot gave a pad common mode of 0.466 V and capture margins of 17.7 and 18.2 ps (doc/lane_crossed.rst).

Benches and tools
-----------------

Long subcircuit lines from xschem
   xschem breaks a long .subckt line with ``+`` continuations, and the netlister first stopped on them. It now joins continuation lines before it adds the wire loads.

Repeated time points
   ngspice can write the same time point twice where an event lands on a step, and the waveform reader first rejected the file. A repeated time now keeps its last sample, and a time that goes backwards still fails.

Figure lines taken for ngspice errors
   The shared log check failed every line that began with "error", and the crossed-corner study's bias deck prints ``error_ctle_pct = 5.44``. An error now needs a colon or a space after the word (``Error:``, ``error on line``), wherever it stands in the line, because ngspice can also print it at the end of a progress line.

Bus names in control blocks
   In a ``.control`` block, ``v(a[1])`` fails with "bad v() syntax" while ngspice still exits with 0. The lane bench names its top-level nets without brackets.

Model bench stopped by a failed bring-up
   The model bench raised an error when bring-up did not end locked in track, so a circuit fault that closes the eye gave no BER figure at all. The bench now runs the tracking words at the codes that bring-up left and estimates from that run's phase record and from the errors that the word model counted, whichever is higher. Under the CTLE bias-diode fault (``tests/faults/ctle_bias_diode_fins.patch``, ``signoff sim`` of ``model`` at commit 98bc9d4) every corner gives a ber_exponent of 0.30 to 0.31, against 30 without it.

Interpolator operating point lost at ff_cold
   With unit 0's I tail on the Q gate net (the planted fault ``tests/faults/pi_unit_wrong_gate.patch``), the interpolator curve deck stopped at ff_cold with "Transient op failed, timestep too small" after gmin and source stepping had both failed, so the fault showed as a bench error rather than as reversals. The operating-point search started from no guess and reached a solution only through gmin stepping at every corner, with singular-matrix warnings inside the divider. A ``.nodeset`` of ckp low and ckn high now starts it (commit df020b9). The faulted run then completes with 2 reversals on each curve, and the clean ff_cold figures are unchanged.

Model eye open at its fold window's edge
   In the wire-load study the lane bench at ss_cold stopped after its transient with "the eye is open at the edge of the fold window". The superposition eye was folded on exactly one UI from the sample nearest its mean crossing, and with the extra delay of 0.30 fF that sample fell just after the crossing of a clean eye, where it read open. The window now reaches a quarter UI past each end (commit ea40d34), the rerun completed, and eyes that close inside the old window measure as before.

Pooled margin comparison stopped the bench
   In the wire-load study the margin bench at tt stopped after its scan because the phase errors pooled over every code under 1 % reached 29.1 ps, outside the statistical eye's window. During the dwell at the lowest code the edge code had wandered over all 64 codes on the held integrator. That comparison is printed beside the row's figure only, so it is now left out with a line of text, and the rerun gave a width error of 0.055 codes.

Devices without junction capacitance
   The netlister wrote only nfin and l on each FinFET, and the ASAP7 cards have no junction lines, which was read as the kit having no junction capacitance. The cards run BSIM-CMG with BULKMOD = 1 and its default unit capacitances, which act only through an instance's ADEJ, ASEJ, PDEJ and PSEJ, so every device of the first full pass ran without drain or source junctions. A 10-fin nmos_rvt's drain measures 0.113 fF at 1 GHz without them and 0.250 fF with the netlister's values at zero bias. The netlister now writes all four on every FinFET from its fins and fingers, and a check deck compares the rise with the areas by hand (commit 50a1114).

Bench devices without junction capacitance
   Once the netlister wrote junction areas in the cells, the FinFETs that the benches place themselves (clock buffers, demux-input loads and the bias diodes that stand in for the interpolators) still carried none. Their lines now take the values from the same geometry, the Python benches through the function that the netlister uses and the plain decks through a script that rewrites them in place, and a test checks every deck. The slicer's resolve time moved by 0.25 % at ss_cold and 0.33 % at ss_hot, and the return loss at ss_cold did not move (commit bbf74cd).

Junction tests that passed any area
   The netlister's unit tests and the drain capacitance test compared areas of about 1e-15 m2 with ``pytest.approx`` given only a relative tolerance, which keeps its default absolute tolerance of 1e-12, so any area at all would have passed. Every such comparison now sets the absolute tolerance to zero, and the values were right.

Logic bench stopped under the inverted-vote fault
   In the clean-clone CI run of commit 83b6bcb the planted fault ``logic_inverted_vote`` was not caught. With the vote inverted, the +200 ppm tracking scan's bring-up ended in failed before any walk, and the bench raised a harness error on the missing scan in the trace, so it exited with no figure, which the sign-off takes as no catch. A trace without a scan now fails that case ("the logic never entered the margin scan"), and under the fault 11 of 14 cases fail (commit 1743342).

Flip inside a measured decision
   The four-slicer resolve bench first let the next input flip come 10 ps after a measured clock. At ss_cold and offset 0, E90's input then reversed while it regenerated, and it read 44.6 ps against 36.1 ps for E270 in the same place (without junction areas). The next flip now waits a full period after each measured clock.

Operating point of a four-slicer copy
   With KLU, one offset copy (seed 18 at offset 0, ss_cold) found no operating point. With the default solver another (seed 97 at offset 30) still failed gmin and source stepping, because four slicers evaluating at time zero, and their SR latches, can each settle either way. The four-slicer decks now use the default solver and a .nodeset that puts every latch on the decision of the first input level.

Kickback outweighs 1 mV
   With all four slicers clocking at 1 mV, the differential input over the 10 ps before a clock ranged from 1 to 2.5 mV at tt, and E90's decisions followed the neighbours' kickback rather than the input. The small-input delay is taken with the other three slicers in precharge.

Threshold moving between rounds
   With the neighbours firing at offset 30 at ss_hot, seed 27's decision at 1.31 mV came out high in the offset search's third round, although the second had placed its threshold above 1.83 mV, and the bench stopped on its check that the rungs below the sweep decide low. That threshold lies near the nominal neighbours' own (+-1.34 mV at ss_hot), so their slow decisions and kickback move it with the history of the input. The rungs' decisions now count as sweep points, and such a bracket widens (to 1.83 mV at most at both slow corners).

Reading an unresolved decision
   The offset bench stopped at ss_hot on a q at 0.31 V when it was read 110 ps after its clock (SR latch left between the rails, under Slicer). Such a decision lies at the threshold within the sweep's spacing, so one a copy is now read by its side of vdd / 2 and counted (unresolved_reads), and a second in the same copy still fails the run.

CI run stopped by the lane's time-out
   One CI run of commit 75314ca failed after 78.8 minutes: the lane bench at ff_cold had not finished within its 45-minute time-out, so six rows had no figure at that corner, while every other item passed. Its logs were not kept, so its cause was not read from them. A clean-clone run of the same commit started by hand about an hour earlier may still have been running beside it, and lane benches then took 1,473 to 2,229 CPU seconds each. A later clean-clone run of the same commit passed in 33.1 minutes, with the lane benches at 934 to 1,096 CPU seconds. A lane bench's wall time is therefore the first figure that a loaded machine pushes past its limit, and the benches' own cost is reduced by the work on benches that simulate what they measure, not by a longer time-out.

Termination
-----------

Return loss at the slow corners
   The plain 2 x 50 ohm termination gave 9.65 dB at ss_cold and 9.78 dB at ss_hot in the ``rl`` deck. 57.5 ohm with 220 fF of pad leaves 10.7 dB, and the CTLE pair's 25 to 27 fF a line takes 0.9 to 1.1 dB more. On copies, trimming each line to 50 ohm or halving the CTLE pair reached only 10.4 and 10.2 dB, while a 460 pH series coil a line reached 12.0 dB with twice its assumed loss and capacitance (``make rl-study``). The coil is now in ``agarin_term``, and the ``rl`` deck gives 12.06 dB at ss_cold and 12.29 dB at ss_hot. The crossed-corner study saw the same miss at every crossing with rscale 1.15 and cscale 1.10 (9.46 to 9.65 dB) and 11.76 dB or more with the coil.

Return-loss measure printed twice
   The first ``rl`` deck named its ngspice measure ``min_db``. ngspice prints every measure, so the figure appeared twice, once even when the band check failed. The measures now have names of their own, and only the checked line prints ``min_db``.

Model
-----

Word start moved at a data-code wrap
   When the data code wrapped from 63 to 0, the lane model moved the word start by four clock periods instead of one, so the bus repeated or dropped bits at every wrap and the logic's checker counted 3 to 4 errors a wrap under 200 ppm. The wrap count had been scaled by the periods in a bus word. It is now one 125 ps period a wrap, and ``test_tracking_loop_follows_drift_through_code_wraps`` (1,000 words at +-1000 ppm, the bus checked as one PRBS15 stream) holds it.

Scan bathtub from one pooled phase histogram
   The first full tt run of the margin bench (``signoff sim`` at commit 870324a) stopped with "the statistical bathtub's phases leave the eye's window". At the walk's end codes the logic stops the proportional path for the rest of the 2^16-word dwell, the phase coasted on the held integrator (67 codes at offset 29), and a histogram pooled over the whole scan spread across a UI. Each code's statistical BER is now taken from the phases recorded at that code, and the pooled width is printed beside it. The rerun at commit ef62496 gives a width error of 0.015 codes.

Step model held one settled value
   The first version of the word model built from steps held the step's last value past the pulse's reach. With the pulse taken with the slicers clocking, the settled step ripples by about 12 mV peak to peak every half UI (the slicers' kickback), so one held value put the model up to 10.3 mV off the pulse superposition with no jitter, and the margin bench's width error at tt rose to 0.372 codes (0.714 at +200 ppm). The step's tail now repeats its last UI, which makes the no-jitter waveform equal the superposition, and the width errors are 0.184 and 0.215 codes. The ripple still moves with each transition's transmitter jitter, which is on the pending list.

Settling check failed by the clocked slicers' kickback
   Once the pulse deck clocked the four slicers, the step's check that its low level holds within 1 % of the swing over the 4 UIs before the edge read 12.1 mV against 3.8 mV at tt, because the kickback repeats every half UI. The drift is now taken at one phase of the UI, as the worst spread of s(t - k UI) for k = 0 to 4, which gives the old figure for a drifting level, and it reads 0.30 to 0.48 mV. The 1 % limit is unchanged.

Clocked pulse without a place under the CTLE fault
   In the clean-clone CI run of commit 5c50a68 the planted CTLE bias-diode fault was not caught. At ss_cold the fault shuts the held step's noiseless eye, and the pulse measurement stopped with "the noiseless eye of the held step is closed, so D0 has no place", so the model bench gave no ber figure there, and a row with no figure at one corner is not a catch. A shut eye now places D0 at its best point, as the model's own eye centre does, and prints that it did. The fault's model bench at ss_cold then gives a ber exponent of 0.30 (``signoff sim`` on a patched copy of the tree of commit 7e5cd5e).

Jitter tolerance limited by lock at low frequency
   ``make jtol-curve`` bisects the sinusoidal jitter at which the loop at +200 ppm keeps the BER estimate at 1e-12. From 0.1 to 3 MHz every failing step ended with the sequencer's cause "no lock" while the phase record still gave an estimate of 1e-30, because the jitter is applied from the start of bring-up. Those points are the lock's limit, not the BER's, and the item is on the pending list. The 10 MHz point of the jtol_10mhz row is limited by the BER estimate.

Logic
-----

Word-clock registers unknown after reset
   With rstb low from time zero, the word-clock reset synchroniser never ran, because wck is stopped during reset, and every code stayed unknown in the first behavioural-lane run. The word-clock reset is now a ck2 register released on wck fall.

Narrow walk after the hold at kp 0
   At kp 0, ki 8 and -200 ppm the walk passed only offsets 12 to 20, because the held integrator lacked the share of the frequency that the proportional path had carried, which the scan gain of 1/16 could not supply. The integrator is now loaded with the mean step over about 512 words when the hold starts, and the same run passed offsets 3 to 29.

Walk to the clamp end pulled the loop off lock
   On the tt model set, the logic bench's +200 ppm and PRBS15 cases lost checker sync after training. The centring walk stopped at offsets 1 and 2, where the data sample shares the edge sample's crossing, the votes there turned one-sided and pulled the edge code up to 13 codes off lock at the scan gain, and track was declared without a new lock test. The proportional path now coasts on the held integrator at any walk code over the 1 % error limit, and a lock check with the checker in sync comes before track. The logic bench then gave 0 failures of 12.

Skewed-eye case out of reach of acquire
   With 27 ps of data skew, the data sample at the acquire offset of 16 lay in the crossing, so the phase detector had no good data to vote with and the logic bench's skewed-eye case ended with cause "no lock". With 25 ps, offset 16 sits on the eye's edge, acquire locks, the first probe times out and a later one passes.

Coasting at the walk's end codes
   While the walk sat at a code over the 1 % limit, the proportional path stopped and the phase coasted on the held integrator, 61 to 67 codes of drift at the lowest code of the margin scan at tt, so the end codes' counts were not of a tracked phase. The phase detector now takes its data bits from a free-running PRBS reference loaded at the walk's home, the proportional path stays on, and in the logic bench's tracking-scan cases the edge code stayed within 1.41 codes of the drift line at +200 ppm and 1.43 codes at -200 ppm (commit 2c566a9).

End codes of the tracking scans under their band
   The tracking-scan cases were written for end codes at 10 to 50 % BER, and their end codes came at 1.1 to 6.2 %. The walk stops at the first code over 1 %, and on the tt model set the PRBS7 eye's wall, smeared by one code of drift between code steps, rises from under 1 % to about 12 % at most over one code. A replay of the scans' edge codes through the model found both ends in the band only at 3.5 to 4.5 times the specified swing, which was not adopted. The band stays in both cases as a listed miss on the pending list, and their logic checks pass.

Vote and loop select too deep for the word
   The first restructured loop path missed setup by 367 ps at placement at the slow corner (ideal clocks): the vote's sum of eight registered pair nets took about 700 ps through ten levels of full adders, and synthesis folded adds behind the vote select, leaving about 500 ps of logic after it. The adopted RTL keeps the pair nets in the half word and the balanced tree in the word. A second attempt (branch looptiming, commit 82ffba5, not adopted) registered the pair nets as thermometer codes, summed them in AND-OR terms, and prepared every next state of the loop and decoders for each of three one-hot votes: the vote and decoder paths then met at placement (+0.9 to +85 ps), but the integrator's candidate adds still missed by 231 ps, the cells rose to 9,993, and the rtl_lane_tb testbench took 335 CPU s for 20,000 words against 42 s for the adopted RTL, which would have put the logic and margin benches far past their time-outs.

Combinational read port
   The register port read combinationally, so addr to rdata had the 400 ps left between the host's 300 ps budgets on each side. It missed by 52 ps at placement, and the flow's setup repair after the clock tree stayed at -360 ps on rdata for more than 1,300 iterations. rdata is now a register loaded on wck rise, so a read returns a word after its address.

Scan counts past the 1 % stop
   With the loop tracking at the end codes, the first code past the 1 % stop can sit at up to about 50 %, while a 16-bit count at a 2^16-word dwell saturates at about 6.25 %. A saturated count is a lower bound, so the counted and the model's bathtubs are both held at the saturation rate, as both are floored at half an error at the low end.

Walk words with the registered offset target
   The loop registers its clamped offset target, so the offset follows a new target a word later, and the scan unit test's word count rose by one word a code. Its bound now counts that word.

Loop selects behind full-adder cells
   Flattening the loop's next-state selects left the codes about 290 ps behind the vote at placement (slow corner, ideal clocks). The flow's adder extraction had mapped the phase detector's sums and the vote's compare to the platform's full-adder cells, about 720 ps from the register to the vote, and abc could not restructure across them. It also folded the per-vote code candidates into an increment enable and an XOR, so several gate levels still followed the vote. The adders are now left to abc's speed mapping (``ADDER_MAP_FILE`` empty in the flow configuration), which moved the worst slack after the register from -203 to +30 ps with the group sums registered.

Group sums in the detector's register
   Registering the sums of four triples instead of pairs, with the full-adder cells still in place, gave -203 ps after the register (from -289 ps) and -177 ps on the register's own input at placement. Four full-adder levels became two, but each level cost 60 to 170 ps at the slow corner. With the adders left to abc, both half sums now sit in front of the register (commit 95d5527).

Window sign sum behind the vote
   In the sequencer, sign_sum + 1 and sign_sum - 1 feeding one select were merged by synthesis into one 12-bit adder behind the vote. Both neighbours are now written as gates, as the loop's code neighbours already were.

Decoder weights against the word reset's recovery
   The interpolator decoders' falling-edge weight registers were cleared by the word reset, which is released on a wck rise and spreads through a buffer tree of about 450 ps to every word-clock register, against half a word. Their recovery check failed by 147 ps at placement and 345 ps routed (commit 415cfd5). Clearing them from rstb itself met the check (+342 ps at placement) but left the four sign outputs unknown in the Icarus reset bench, which holds rstb low from time zero with wck stopped, so the sign registers never saw an event while held. The decoders now take word_clear_n, the ck2 copy of rstb that the word reset already used, and its removal check gets the same false hold path as the word reset's clear, because it is released while wck is stopped (commit 95d5527).

Margin bench past its time-out
   In the clean-clone CI run of commit 415cfd5 the margin bench had not finished after its 90 minutes, and the run passed its two-hour limit. The restructured logic cost about 2.4 ms a word in the exchange with Icarus, besides about 0.34 ms in the model, so the scan's 1.9 million words needed more than an hour alone. The closed-loop benches now build the word bench with Verilator, which gave the same trace word for word over a 6,065-word bring-up and costs 124 to 142 us a word in the exchange. The margin bench then took 1,386 CPU seconds and the logic bench 381 (``signoff sim`` at commits 0033636 and 757c4d3).

Flow
----

Word clock without a tree
   The first flow run left wck without a clock tree (CTS-0105). The flow's buffer on the wck output port looked like an existing tree, so the tree builder skipped all 2602 sinks. Only inputs now get port buffers (``BUFFER_PORTS_ARGS = -inputs``, commit 7a51549).

No pin for the word clock
   Synthesis in the flow mapped the word clock's AND into three gates with generated names, so the generated clock had no pin to sit on. Under a define that only the flow passes, the gate is a named asap7 AND2 cell (commit c8b1db2). Icarus, Verilator and the Yosys test still read the plain assignment.

Timing-driven placement stopped
   Timing-driven global placement aborted on an out-of-range index in OpenSTA's required-time search. Placement is now wirelength-driven (``GPL_TIMING_DRIVEN = 0``).

Metric reports ran for minutes
   The flow's stock metric reports took about 6 minutes at each step, because rstb clears the registers that gate wck and so reaches the clock ahead of the port budgets' reference pin. They are skipped (``SKIP_REPORT_METRICS = 1``), and the final hook writes the area and each corner's worst slack.

Setup at the slow corner
   The routed logic missed setup by 2.19 ns at the slow corner and 0.45 ns at the fast one (flow run at commit 8a1cada). The scan walk's 1 % error-limit multiply and compare, the interpolator decode, the loop and the PRBS checker's error count took up to 3.2 ns at the slow corner, against a 1 ns word. Setup repair after the tree, over every failing endpoint, over the worst 5 % and over the worst one, moved the slow-corner slack only from -1.98 to -1.87 ns in more than five minutes each. The statistics were then taken off the loop path and the loop path was restructured (see Logic above).

Setup repair after the tree on the restructured RTL
   With setup repair after the tree switched on (commit abfca7b), the flow's repair stayed at -181 to -177 ps on loop.data_code and loop.high_below for 827 iterations in about six minutes. It was switched off again, since it bought 4 ps at the cost of the flow's run time.

Mixed corners on the word clock
   In the flow run at commit 95d5527 the final report, with both corners loaded in one session, gave -65.8 ps of setup slack at the slow corner, on the phase detector's half-sum register. Its capture clock ran from ck2 through the gating register deser.ready[1] to the word clock's AND gate with fast-corner delays (4.4 ps at the port against 12.9 ps on the launch side, 35.4 ps clock-to-output against 76.6 ps), so slow data met a fast strobe, as the sign-off's notes on a divided clock in a mixed session warn. With each corner timed in a session of its own the same layout gives +44.5 ps (slow) and +210.4 ps (fast). The rows now take the one-corner sessions, and the mixed figures are printed beside them.

Wire load
---------

Interpolator settling at 0.30 fF
   With the wire load doubled, the interpolator curve at ss_cold and ss_hot moved by up to 1.47 ps between the two timed cycles of a code held for three, over the curve bench's 0.5 ps check, so the lane, model and pi benches stopped there. Putting 0.15 fF back on the interpolator's nets alone restored 0.69 ps, and the tail-switch gates and code nets, both driven by one-fin devices, account for most of it. The block was not changed then. The study ran those corners with five cycles a code, where every row met its limit, and the item was listed in the pending list until the fix below. Four design attempts followed, described in the wire-load study.

Stronger interpolator code path
   With every code-path inverter and tail-gate switch at 4 fins, the worst move at ss_cold and 0.30 fF grew from 1.47 to 2.07 ps (``make wireload-pi-screen``, schematic), because the held tail gates follow the bias line more closely when a new gate charges from it. A 1 pF capacitor on the bias line with 2-fin switches gave 0.37 ps, and its curves met every pi row, but the lane's operating point at ss_hot did not converge with it, so the block was left as it was.

Curve bench at a code change
   The pi bench at ss_cold on that attempt stopped with "ckp fall, code 34: no crossing in the period before 14187.5 ps", because a fall landed 0.08 ps after the code change and counted as the new code's. An edge within 5 ps after a change now belongs to the old code, since the code source's own RC is slower than that, and the last timed edge is still checked against the change itself (commits 96c68c4 and fa633a0, with tests).

Interpolator settling at 0.30 fF with junction areas
   With junction areas, the clock buffer and the 1 pF bias-line capacitor, the pi bench at ss_cold with every net at 0.30 fF missed its settle rows with 0.641 and 0.642 ps (data, edge) at codes 1 and 33, and met them at ss_hot with 0.339 ps (schematics of commit 73aceca, both curves of 64 codes, three cycles a code). At those codes a pair that carried no unit takes its first one, and the new unit's tail gate charges from the bias line through its 1-fin slvt switch with about 0.3 V of gate drive. With the doubled load on the code and gate nets that took most of a cycle, so the rise one cycle after the change still came 1.28 ps before the next. With 0.15 fF put back on the interpolator's own nets alone, code 1 settled within 0.398 ps. Nion and Nqon are now 2 fins (commit 8430f87). At 0.30 fF the worst settle is then 0.290 ps at ss_cold and 0.340 ps at ss_hot, where the falls now take the worst codes. At 0.15 fF every pi row is met at the slow and fast corners, and the worst settle at ss_cold falls from 0.397 to 0.141 ps, while the INL rises by at most 0.23 degrees and the tail headroom falls by 2 to 5 mV. Each code pin sees 5 fins rather than 4. The lane bench has not been run with the change, and an earlier attempt of the same switches on the block without junction areas left the lane's operating point at ss_hot unconverged (see Stronger interpolator code path).

Crossed corners
---------------

CTLE common mode outside its range
   The CTLE output common mode was 0.447 V at ff with 0.665 V and 125 °C, 0.441 V with rscale 1.15 and cscale 1.10 added, and 0.523 V at ss with rscale 0.85, cscale 0.90 and 0.735 V, outside the 0.45 to 0.52 V design range. The single-device tail mirror had too little output resistance, and the diode drained at 0.16 V while the tails sat at 0.36 V, so the tail current rose 15 % from ss_cold to ff_hot on top of the supply. The tails, the diode and the bias mirrors are now series stacks of two l=20n devices (commit 6b5675f), and the common mode is 0.455 to 0.518 V at every corner of the crossed-corner study.

CTLE bias current high on fast transistors
   The bias's CTLE output ran 6.1 % above vdd / (7 kohm x rscale) at ff with rscale 1.15 and cscale 1.10, because its output device saw more Vds than the reference device. The stacked mirrors of the same commit bring it within 1.3 %.

Stalled CTLE transient
   The CTLE transient deck stalled at ff with rscale 1.15, cscale 1.10 and 0.665 V, and later aborted at ff_cold on other netlists. Its eight slicer stand-ins had drain and source both on slicertail, so they sat at exactly zero Vds, where the BSIM-CMG model needed thousands of Newton iterations (7,963 for the first 20 ps, against 58 without them). The stand-ins now sit in saturation with their drains on their own source at vdd, and the deck finishes at every corner of the crossed-corner study.

Long devices that the kit cannot draw
   The first attempts on the CTLE common mode and the bias current put the bias mirrors and the CTLE tails and diode at l=40n. ASAP7 has one drawn gate length, so those devices cannot be drawn. The adopted design stacks two l=20n devices in series in their place (crossed-corner study, attempt cm_stack).

Lane bench of the study without the edge divider
   The study's lane bench lists the cells that its runs are given, and agarin_ediv was not added to that list when the edge divider went into the lane top (commit ece4e3e). At commit df3fdec every lane run of ``make lane-crossed`` lost the edge divider's setup and hold deck to "unknown subckt ... agarin_ediv", and the lane bench raises on that deck once its block measurements are done, so no crossed corner can give a lane figure that way. The lanes on the crossed-corner lane page were run instead with the sign-off configuration's lane bench, whose list holds agarin_ediv, at the locked corner of the same process with the crossing's supply, temperature, rscale and cscale set by ``--at``. From commit 89e1f58 the study's list holds agarin_ediv, a test holds it to the sign-off lane bench's list, and ``make lane-crossed`` runs every crossed corner with the study's own bench (Lane at the crossed corners).
