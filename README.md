# Agarin

Agarin is a 16 Gb/s NRZ receiver slice for a port of a network-switch or retimer chip, on the ASAP7 predictive FinFET kit at 0.70 V (0.665 to 0.735 V) from -40 to 125 °C. The pad is terminated 2 x 50 ohm behind a series coil a line, a source-degenerated CTLE drives four StrongARM slicers clocked at half rate by two 6-bit phase interpolators behind a CML clock buffer, and TSPC demultiplexers bring the four 8 Gb/s streams to a 16-bit bus at 2 GHz. One UI is 62.5 ps. The analog blocks are xschem schematics simulated in ngspice. The logic (deserialiser, bang-bang CDR, PRBS7 and PRBS15 checker, offset walk and registers) is SystemVerilog, and the statistical-eye and word-by-word model is Python.

The data phase is trained rather than assumed. The lane bench measures the blocks at its corner, builds the model from them, brings the RTL up on that model in Verilator, and then runs the transistor lane with the edge code and data offset that the RTL ended with. The sequencer finds the data offset by walking it with the PRBS checker until errors appear on each side, and the same walk with a longer dwell is the timing-margin scan.

## Block diagram

```
bench TX --- channel ---+-- agarin_term (2 x 50 ohm behind 460 pH, to vcm)
 (PRBS7)   (RLGC, stub,  |
           pads, AC cap) +-- agarin_ctle --+-- agarin_slicer D0   (ckd rise) --+
                                           +-- agarin_slicer E90  (cke fall) --+
                                           +-- agarin_slicer D180 (ckd fall) --+-- agarin_demux x4 -- q[15:0] @ 2 GHz -- agarin_logic
                                           +-- agarin_slicer E270 (cke rise) --+   agarin_div (on ckd)  ck2, ck2b         (RTL, 1 GHz words)
bench I/Q 8 GHz -- agarin_ckbuf --+-- agarin_pi data (6 b) -- ckd/ckdb --> D slicers, divider                              |
                                  +-- agarin_pi edge (6 b) -- cke/ckeb --> E slicers        <-- edge and data codes -------+
agarin_bias: currents of vdd / (7 kohm x rscale) for the CTLE, both interpolators and the clock buffer
```

## Results

Every row of the specification at every corner, with its limit, is below, from the clean-clone CI run of commit 7e5cd5e (`.ci/run`, `signoff run signoff/agarin.toml`), with the pulse taken with the slicers clocking, the model's eye compared with the lane's on the model's time origin, the word model built from steps at each transition, and the model's margins at 1e-12 and jitter tolerance as the project's rows. The datasheet (doc/datasheet.rst) gives each figure's margin, the kind of simulation and the bits behind it for the same run, and its capture section gives the capture figures. Lane, eye and capture rows are schematic, with PRBS7 through the channel and the codes that the RTL found on that corner's model. ber and margin rows are model estimates. The flow rows are the routed logic, each corner timed alone on the flow's parasitics, with the slow figure in the slow row and the fast one in the fast row. The column "before" is the clean-clone CI run of commit 75314ca at the row's worst corner, before that work.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | before (worst) | kind |
|---|---|---|---|---|---|---|---|---|
| prbs_tt_errors | ≤ 0 | 0 |  |  |  |  | 0 | schematic |
| prbs_tt_bits | ≥ 127 | 141 |  |  |  |  | 141 | schematic |
| prbs_errors | ≤ 0 | 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| prbs_bits | ≥ 127 | 141 | 141 | 141 | 141 | 141 | 137 | schematic |
| eye_height | ≥ 100 mV |  | 385.0 | 326.2 |  |  | 325.6 | schematic |
| eye_width | ≥ 0.4 UI |  | 0.878 | 0.895 |  |  | 0.875 | schematic |
| energy | ≤ 1 pJ/bit | 0.266 |  |  |  |  | 0.266 | schematic |
| model_height | ≤ 20 % | 1.19 | 3.11 | 0.733 | 1.61 | 1.48 | 4.60 | model against schematic |
| model_width | ≤ 20 % | 5.04 | 11.9 | 4.88 | 4.50 | 0.492 | 9.99 | model against schematic |
| ber | ≥ 12 | 30 | 30 | 30 | 30 | 30 | 30 | model estimate, BER = 10^-x |
| ber_sj035 (stretch) | ≥ 12 | 30 | 30 | 30 | 30 | 30 | 30 | model estimate, BER = 10^-x |
| margin_bits | ≥ 1,000,000 | 1,048,576 |  |  |  |  | 1,048,576 | model |
| margin_scan | ≤ 2 codes | 0.184 |  |  |  |  | 0.014 | model |
| return_loss | ≥ 10 dB | 16.0 | 12.0 | 12.3 | 21.8 | 21.8 | 12.0 | schematic |
| return_loss_11db (stretch) | ≥ 11 dB | 16.0 | 12.0 | 12.3 | 21.8 | 21.8 | 12.0 | schematic |
| slicer_resolve | ≤ 45 ps |  | 37.3 | 41.5 |  |  | 41.5 | schematic, four slicers from the CTLE |
| slicer_offset | ≤ 30 mV |  | 21.0 | 24.3 |  |  | 24.3 | schematic, four slicers from the CTLE, untrimmed |
| offset_seeds | ≥ 100 |  | 100 | 100 |  |  | 100 | schematic |
| pi_data_inl | ≤ 20 deg |  | 3.46 | 3.41 | 6.54 | 4.91 | 6.54 | schematic |
| pi_edge_inl | ≤ 20 deg |  | 3.45 | 3.40 | 6.56 | 4.93 | 6.56 | schematic |
| pi_data_monotonic | ≤ 0 |  | 0 | 0 | 0 | 0 | 0 | schematic |
| pi_edge_monotonic | ≤ 0 |  | 0 | 0 | 0 | 0 | 0 | schematic |
| logic_bench | ≤ 0 | 0, 2 listed misses |  |  |  |  | 0 | RTL self-checking bench in Verilator, loops closed around the model |
| logic_cases | ≥ 6 | 14 |  |  |  |  | 14 | cases run, calibration failure among them |
| reset_unknowns | ≤ 0 | 0 |  |  |  |  | 0 | Icarus reset test |
| reset_outputs | ≥ 1 | 2,150 |  |  |  |  | 2,150 | Icarus reset test |
| setup_slack_slow | ≥ 0 ns | 0.0211 |  |  |  |  | 0.0211 | routed logic, slow corner alone, 5 % derate |
| setup_slack_fast | ≥ 0 ns | 0.200 |  |  |  |  | 0.200 | routed logic, fast corner alone, 5 % derate |
| hold_slack_slow | ≥ 0 ns | 0.0328 |  |  |  |  | 0.0328 | routed logic, slow corner alone, 5 % derate |
| hold_slack_fast | ≥ 0 ns | 0.0184 |  |  |  |  | 0.0184 | routed logic, fast corner alone, 5 % derate |
| route_violations | ≤ 0 | 0 |  |  |  |  | 0 | routed logic |
| flow_derate | ≥ 5 % | 5 |  |  |  |  | 5 | derate applied, early and late, in the flow's timing |
| capture_early (project) | ≥ 10 ps | 27.4 | 19.7 | 14.0 | 36.1 | 32.1 | 14.0 | schematic, over the logic's clamp |
| capture_late (project) | ≥ 10 ps | 18.4 | 23.1 | 26.6 | 13.6 | 15.4 | 13.6 | schematic, over the logic's clamp |
| margin_scan_ppm (project) | ≤ 2 codes | 0.215 |  |  |  |  | 0.168 | model, +200 ppm, 262,144 bits a code |
| pi_data_settle (project) | ≤ 0.5 ps | 0.090 | 0.136 | 0.191 | 0.109 | 0.098 | 0.191 | schematic, worst code of the curve |
| pi_edge_settle (project) | ≤ 0.5 ps | 0.088 | 0.136 | 0.181 | 0.106 | 0.098 | 0.181 | schematic, worst code of the curve |
| model_timing_margin (project) | ≥ 0 ps | 19.4 | 20.2 | 18.3 | 18.1 | 16.2 | new | model estimate, 1e-12, 0.2 UIpp |
| model_timing_margin_sj035 (project) | ≥ 0 ps | 12.8 | 14.3 | 12.7 | 13.7 | 12.9 | new | model estimate, 1e-12, 0.35 UIpp |
| model_voltage_margin (project) | ≥ 0 mV | 113.7 | 141.2 | 105.0 | 111.8 | 76.9 | new | model estimate, 1e-12, 0.2 UIpp |
| model_voltage_margin_sj035 (project) | ≥ 0 mV | 113.9 | 140.8 | 105.3 | 112.1 | 77.2 | new | model estimate, 1e-12, 0.35 UIpp |
| jtol_10mhz (project) | ≥ 0.35 UIpp | 0.656 |  |  |  |  | new | model estimate, +200 ppm, 10 MHz |

The capture rows now take off the first demux rank's setup and hold and use the edge slicers' delay 1 mV past their threshold, over the logic's reset clamp of 0 to 32 (0 to 28 before). Their least figures are the edge divider's retiming flops, 14.0 ps of setup at offset 32 at ss_hot and 13.6 ps of hold at offset 0 at ff_cold; the first-rank captures keep 26.6 ps or more. Without the node shunts the pads' common mode rose by 11 to 46 mV, which lowered the slow-corner eyes (325.6 mV at ss_hot against 349.3) and brought the model's height error at every corner under 5 %. The 2-fin tail-gate switches let the interpolator settle within three cycles a code at 0.30 fF of wire load, and added up to 0.2 degrees of INL. The logic bench's two listed misses are the tracking scans at +-200 ppm, whose end codes come at 1 to 6 % BER instead of the 10 to 50 % they were written for; their logic checks pass (the edge code stays within the drift-line bound), and the item is on the pending list.

The lane bench at each corner, from the same run (schematic). Bits are those compared at the demux output. The eye is folded on the UIs after the first 1.4 ns (about 170 UI) from the model's time origin, and the model's eye is the superposition of its step-built pulse, taken with the slicers clocking, on the 127 bits of PRBS7. The model's errors are signed (model less transistor, height at the trained phase and width at +-40 mV), and the centre offset is the transistor eye's centre less the model's. The transistors are noiseless in ngspice's transient, so no figure here shows a low error rate. The CTLE tail column is the lowest Vds of its upper stacked tail devices and that less their vdsat. The capture margins are the worst over every edge code and every offset of the logic's clamp, after setup and hold (the datasheet's capture section gives each capture), td is the data divider's, and the bus launch is q's change about the nearest ck2 fall.

| corner | codes (edge, offset) | bits, errors | eye at slicer inputs | model against schematic (height, width, centre offset) | energy | CTLE upper tail Vds, less vdsat | td | worst capture margin (early, late) | bus launch | CPU a lane bit |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10, 16 | 141, 0 | 354.2 mV, 0.904 UI | +1.2 %, +5.0 %, -0.56 ps | 0.266 pJ/bit | 151 mV, 79 mV | 9.5 ps | 27.4 ps, 18.4 ps | -0.4 to 7.7 ps | 2.41 s |
| ss_cold | 3, 15 | 141, 0 | 385.0 mV, 0.878 UI | +3.1 %, +11.9 %, +1.08 ps | 0.203 pJ/bit | 122 mV, 63 mV | 10.9 ps | 19.7 ps, 23.1 ps | 0.7 to 10.3 ps | 2.65 s |
| ss_hot | 2, 15 | 141, 0 | 326.2 mV, 0.895 UI | -0.7 %, +4.9 %, -0.01 ps | 0.209 pJ/bit | 148 mV, 59 mV | 12.4 ps | 14.0 ps, 26.6 ps | -0.6 to 11.4 ps | 2.24 s |
| ff_cold | 49, 15 | 141, 0 | 361.6 mV, 0.920 UI | -1.6 %, +4.5 %, -1.97 ps | 0.341 pJ/bit | 166 mV, 107 mV | 7.5 ps | 36.1 ps, 13.6 ps | -0.6 to 5.3 ps | 2.94 s |
| ff_hot | 15, 15 | 141, 0 | 284.4 mV, 0.937 UI | -1.5 %, -0.5 %, -1.65 ps | 0.352 pJ/bit | 213 mV, 124 mV | 8.6 ps | 32.1 ps, 15.4 ps | -1.1 to 6.0 ps | 2.44 s |

Every BER is a model estimate under the noise and jitter that the model assumes and prints: transmitter and clock-path random jitter of 0.3 ps rms each, 1.0 mV rms of slicer noise on top of the CTLE's measured output noise (0.70 to 0.81 mV rms over 1 MHz to 32 GHz), a static slicer offset of 30 mV in the worse direction, and a 20 mV band about the threshold inside which a decision counts as an error. The estimate stops at 1e-30, so 30 is printed at every corner, for +-200 ppm with 0.2 UIpp and with 0.35 UIpp of sinusoidal jitter at 10 MHz (4 closed loops of 110,000 tracked words a corner, phase error 0.16 to 0.18 UIpp at 0.2 UIpp and 0.29 to 0.33 UIpp at 0.35 UIpp). The stretch rows are met: return loss at least 11 dB at every corner (12.05 dB at ss_cold is the least) and the BER estimate under 0.35 UIpp. Because the exponent stops at its floor, the model bench also gives the margins at 1e-12 as the project's rows: the smaller shift a side of the loop's data phases that keeps the BER at 1e-12 is 16.2 to 20.2 ps at 0.2 UIpp and 12.7 to 14.4 ps at 0.35 UIpp, and the threshold shift beyond the assumed offset and band is 76.9 to 141.2 mV (least at ff_hot). With 1 ps rms of clock-path jitter the timing margin falls by about 3 ps, and with the interpolator's error after a one-code step on every word by about 1.5 ps. The jitter tolerance at 10 MHz and +200 ppm is 0.656 UIpp at tt (row jtol_10mhz), and ``make jtol-curve`` gives the curve from 100 kHz to 100 MHz (doc/plots/jitter_tolerance.png). The word model builds its waveform from steps at each transition, so transmitter jitter moves edges only, and the pulse is taken with the slicers clocking. The model and transistor eyes are compared on the model's time origin, with heights at the trained phase and widths at +-40 mV: their centres lie within 2.0 ps of each other, and the largest error is the width at ss_cold (+11.9 %). ``make scan-lane`` ran the transistor lane at tt at the data offsets where the model's bathtub predicts a BER above 1e-1 and below 1e-9 on each side, and all four counts agreed (doc/scan_lane.rst).

The logic goes through the kit's stock OpenROAD flow on asap7 by `flow/run.py` (the `flow` bench, `make flow`), with ck2 at 2 GHz, the word clock generated after the divide-by-2 register and a 5 % derate early and late. After the flow the script times the final layout again at each corner in a session of its own, with that corner's library alone and the flow's extracted parasitics, and the slack rows take those figures. With both corners loaded in one session, wck's capture path through its gating register took fast-corner clock delays against slow-corner data, and that mixed session's figures are printed beside the rows (setup -0.068 ns at the slow corner in the run above). q's input delays are set from the lane's bus launch with junction areas (11.74 ps at most, -0.96 ps at least). Every statistic of the logic (scan counts, the 1 % limit, the checker's error count) is a registered running sum off the loop path, the scan keeps 33 saturating 16-bit counts without reset, the phase detector sums each half of its triples before a register and gives only its vote's sign to the loop, the loop and the interpolator decoders select among prepared next values, and the register read is registered. The flow routed 11,817 cells on 3,097 um2 (11,622 in the run of commit c0d0857) with no routing violation. That is still over the logic's budget of 7,000 cells, which is on the pending list. The flow's own `make lvs` fails as installed, so it is not run.

The crossed-corner study (doc/crossed_corners.rst) was run again on the netlists of commit df3fdec, which are those of the CI run above, and every row but the divider deck's order check after reset met its limit at every corner; that check failed at all ten corners where it ran, the locked ones among them, while the settled phases and the lanes were right (doc/failures.rst). The lane ran without error at all eight crossed corners that are not locked (``make lane-crossed`` at commit 89e1f58, 140 or 141 bits a corner, doc/lane_crossed.rst), with capture margins of at least 16.3 ps early and 14.3 ps late. The wire-load study (doc/wire_load.rst, ``make wireload`` on a clean clone of commit 75314ca) ran every bench again with 0.30 fF on every net. Every row met its limit at every corner except capture_early at the slow corners (8.16 ps at ss_cold and 0.41 ps at ss_hot, the edge divider's retiming setup at offset 32), which is on the pending list, and every lane ran without error. No analog layout is drawn on ASAP7, so there is no layout and no layout fault to plant in it. The layout step of the analog blocks is replaced by the wire-load study.

Three planted faults are patches that `signoff run` applies to a copy, each aimed at a row that it fails: the phase detector's vote inverted (`logic_bench`, 11 of 14 cases fail), the CTLE bias diode (N5 and N8 in series) drawn with 3780 fins a device instead of 378 (`ber`, an exponent of 0.3 at every corner against 30, because the CTLE's output common mode, the slicers' input level, rises to 0.645 V and the front end's gain halves), and one interpolator unit's I tail on its Q gate net (`pi_data_monotonic`, 2 reversals a curve at every corner). `signoff/pending` lists every open item with its reason, and it is printed by every CI run.

![tt eye](doc/plots/eye_tt.png)

![routed logic](doc/plots/routed_logic.png)

## Cost

A transistor lane bit costs 2.24 to 2.94 CPU seconds in the clean-clone CI run of commit 7e5cd5e (199 UI simulated a corner), within the architecture's target of 3, and 1.95 to 2.63 in the run of commit 75314ca on a machine with less else running. The same design took 3.06 to 4.08 CPU seconds a bit in the run of commit e05b823, on the machine of that session, where every bench of the same commit's design took about 1.6 times the CPU seconds it takes on this one, so the target is met only on this machine. Sharp sources behind their own 50 ohm and shunt capacitor and a 1 ps step limit are used throughout. The block measurements that the model is built from (both interpolator curves, the full-swing step, the slicer instant and the noise) are made once a corner in a sign-off run and shared by the lane, model, margin, pi and jtol benches, and a fault's run reads the curves that its patch leaves untouched from the main run. The full-swing step is taken three times: with the slicers held, to place D0 at its eye centre, then the slicer's sampling instant at that level, then the step with the slicers clocking, about 23 CPU seconds more a corner than one step. Both interpolators step through their codes together on the clock buffer, each with its own code sources, loads and supply, in two transients side by side (codes 0 to 31 and 32 to 63), each settling from its own operating point. Beside its block measurements each lane bench runs the two setup and hold decks (the demux's first rank and the edge divider's retiming flop, 40 short transients each) and E90's small-input runs at its corner, on two threads. The model bench runs the data interpolator's step deck beside its closed loops. The model costs about 80 us a word and the exchange with the RTL in Verilator about 60 us a word.

CPU seconds of each bench and fault in the clean-clone CI run of commit 7e5cd5e:

| bench or fault | runs | CPU seconds a run | note |
|---|---|---|---|
| lane | 5 corners | 1,055 to 1,232 | block measurements, the bring-up, the flops' setup and hold, E90's small-input runs and the lane transient |
| model | 5 corners | 203 to 221 | blocks from the lane's measurement at the same corner; the interpolator step deck 94 to 112 |
| jtol | tt | 239 | 9 closed loops of the bisection |
| margin | tt | 298 | 1.97 million words |
| margin_ppm | tt | 63 | 0.16 million words |
| pi | 5 corners | under 1 | curves from the block measurements |
| offset | ss_cold, ss_hot | 1,590, 1,488 | 140 transients of the front end and four slicers, three at a time |
| slicer | ss_cold, ss_hot | 72, 68 | |
| logic | one | 140 | |
| reset | one | 0.1 | |
| flow | one | 2,820 | |
| rl | 5 corners | a few seconds | plain deck |
| fault ctle_bias_diode_fins (model bench) | 5 corners | 232 to 264 | front-end blocks and the step deck simulated again, curves read from the main run |
| fault pi_unit_wrong_gate (pi bench) | 4 corners | 272 to 303 | both curves simulated again |
| fault logic_inverted_vote (logic bench) | one | 207 | |

The rows take about 13,500 CPU seconds, the faults about 2,600 and the tests beside them (`make test`, 1,367 tests) about 650 seconds of wall time. The run took 39.2 minutes in all (30.6 of rows and 8.1 of faults), with the jitter-tolerance curve and the scan against the lane running under nice 19 beside it. A clean-clone run of commit 4e7716d, which restores the held step's whole-spread check, gave the same figures in 37.1 minutes on a quiet machine. Against the run of commit 75314ca (33.1 minutes, about 11,000 and 2,100 CPU seconds), this work adds the jtol bench (239 CPU seconds at tt), the step deck in the model bench and its fault (about 100 CPU seconds a run, ten runs), the two extra steps of each pulse measurement (about 23 CPU seconds a corner) and the margins (a few seconds a corner); the rest of the difference is the load that ran beside it. The clean-clone CI run of commit e05b823 took 51.0 minutes on the machine of that run (17,600 CPU seconds of rows and 3,300 of faults). An earlier CI run of commit 75314ca failed after 78.8 minutes because the lane bench at ff_cold had not finished at its 45-minute time-out (doc/failures.rst). The CTLE-driven offset bench is the largest simulation after the lanes: each of its 100 seeds is a transient of the front end and four slicers, searched in two rounds of eight points, and the kickback study's 20 paired seeds in three rounds of six. The flow takes the most CPU of any bench, and the sign-off starts it after most of the simulations (26.5 minutes into the run of commit e05b823), so its single-threaded steps leave cores idle near the end of the rows. The run of commit df3fdec, in which the margin bench waited on the lane bench at tt for the lane's clamp, held a job slot idle for half an hour, started the flow 37.5 minutes in and was stopped before its hour ran out (doc/failures.rst).

## Set-up and use

The project needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model, xschem, Icarus Verilog, Verilator with a C++ compiler, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout's Python module in `$PYTHON_EXE`, Python 3.11 and the `signoff` command, which is the project's sign-off. Only a `SIGNOFF PASS` verdict is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

Two commands do all the set-up (they make a virtual environment in `.venv` from `requirements.txt` and netlist every schematic first):

```
make lane     # the transistor lane at tt with its block measurements, model and bring-up, printing its figures (about 15 CPU minutes)
make test     # the tests
```

`make signoff` runs `signoff run signoff/agarin.toml` on every row and corner, and `.ci/run` does all of the above on a clean clone. Longer sweeps run outside CI and record their results: `make lane-corners` (the lane at every corner), `make lane-crossed` (the lane at the crossed corners that are not locked, doc/lane_crossed.rst), `make crossed` (each block's shortest bench at the crossed corners, doc/crossed_corners.rst), `make rl-study` (the return-loss attempts, doc/return_loss.rst), `make wireload` (every bench again with the wire load doubled to 0.30 fF, doc/wire_load.rst, about 12,700 CPU seconds at three benches at a time in its last run) `make margin-full` (the margin scan over the whole offset range 0 to 32 at tt), `make jtol-curve` (the jitter tolerance at seven frequencies from 100 kHz to 100 MHz at tt, doc/plots/jitter_tolerance.png), `make scan-lane` (the transistor lane at the scan's codes, doc/scan_lane.rst), `make crossed-attempts` (the crossed-corner design attempts) and `make wireload-pi-screen` (the interpolator settling attempts). `make flow` runs the logic through the flow on its own. The flow's own `make lvs` fails as installed, so the script does not call it, and the routed logic has no LVS.

## Tree

| folder | contents |
|---|---|
| `xschem/` | one schematic and symbol a block, the lane top `agarin_lane`, and the project's ASAP7 device, R, C and L symbols |
| `scripts/netlist.py` | netlists a schematic with xschem, gives every FinFET its junction areas (geometry in `agarin/finfet.py`) and adds 0.15 fF x cscale from every signal net to ground |
| `channel/` | the scikit-rf channel description, the fitted RLGC ladder and its generator |
| `agarin/` | bench sources, block measurements, the lane, model, interpolator, offset and logic benches, and their measurement code |
| `model/` | statistical eye, word-by-word lane model, jitter and BER estimate |
| `rtl/` | the logic, one module a file, top `agarin_logic` |
| `flow/` | the logic through the stock OpenROAD flow on asap7: its configuration, SDC and run script |
| `tb/` | the word bench and cocotb loop around the model (built with Verilator), the Icarus reset test and the tt model set's generator |
| `benches/` | plain ngspice decks (return loss, slicer resolve, block design decks) and the front-end agreement bench |
| `studies/` | the crossed-corner study, the return-loss attempts, the wire-load study, the slicer sizing attempts, the capture-timing attempts and the scan against the lane, run outside CI |
| `tests/` | pytest tests, test inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, logic reference, design review, design failures, studies and plots |
