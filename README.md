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

Every row of the specification at every corner, with its limit, is below, from the clean-clone CI run of commit c0d0857 (`.ci/run`, `signoff run signoff/agarin.toml`), the first on netlists in which every device carries its junction areas and with the clock buffer in the lane. The datasheet (doc/datasheet.rst) gives each figure's margin, the kind of simulation and the bits behind it. Lane, eye and capture rows are schematic, with PRBS7 through the channel and the codes that the RTL found on that corner's model. ber and margin rows are model estimates. The flow rows are the routed logic, each corner timed alone on the flow's parasitics, with the slow figure in the slow row and the fast one in the fast row. The column "before" is the clean-clone CI run of commit 1743342, without junction areas or clock buffer, at the row's worst corner.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | before (worst) | kind |
|---|---|---|---|---|---|---|---|---|
| prbs_tt_errors | ≤ 0 | 0 |  |  |  |  | 0 | schematic |
| prbs_tt_bits | ≥ 127 | 141 |  |  |  |  | 141 | schematic |
| prbs_errors | ≤ 0 | 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| prbs_bits | ≥ 127 | 141 | 141 | 137 | 142 | 141 | 137 | schematic |
| eye_height | ≥ 100 mV |  | 402.4 | 349.3 |  |  | 344.6 | schematic |
| eye_width | ≥ 0.4 UI |  | 0.867 | 0.889 |  |  | 0.867 | schematic |
| energy | ≤ 1 pJ/bit | 0.260 |  |  |  |  | 0.193 | schematic, clock buffer now inside |
| model_height | ≤ 20 % | 5.06 | 2.75 | 8.29 | 5.26 | 11.3 | 12.8 | model against schematic |
| model_width | ≤ 20 % | 5.79 | 11.0 | 5.53 | 4.58 | 1.90 | 11.3 | model against schematic |
| ber | ≥ 12 | 30 | 30 | 30 | 30 | 30 | 30 | model estimate, BER = 10^-x |
| ber_sj035 (stretch) | ≥ 12 | 30 | 30 | 30 | 30 | 30 | 30 | model estimate, BER = 10^-x |
| margin_bits | ≥ 1,000,000 | 1,048,576 |  |  |  |  | 1,048,576 | model |
| margin_scan | ≤ 2 codes | 0.024 |  |  |  |  | 0.049 | model |
| return_loss | ≥ 10 dB | 16.0 | 12.0 | 12.3 | 21.8 | 21.8 | 12.0 | schematic |
| return_loss_11db (stretch) | ≥ 11 dB | 16.0 | 12.0 | 12.3 | 21.8 | 21.8 | 12.0 | schematic |
| slicer_resolve | ≤ 45 ps |  | 37.3 | 41.6 |  |  | 39.2 | schematic, four slicers from the CTLE |
| slicer_offset | ≤ 30 mV |  | 21.0 | 24.3 |  |  | 21.8 | schematic, four slicers from the CTLE, untrimmed |
| offset_seeds | ≥ 100 |  | 100 | 100 |  |  | 100 | schematic |
| pi_data_inl | ≤ 20 deg |  | 3.33 | 3.22 | 6.44 | 4.78 | 7.08 | schematic |
| pi_edge_inl | ≤ 20 deg |  | 3.32 | 3.20 | 6.45 | 4.81 | 7.09 | schematic |
| pi_data_monotonic | ≤ 0 |  | 0 | 0 | 0 | 0 | 0 | schematic |
| pi_edge_monotonic | ≤ 0 |  | 0 | 0 | 0 | 0 | 0 | schematic |
| logic_bench | ≤ 0 | 0, 2 listed misses |  |  |  |  | 0 | RTL self-checking bench in Verilator, loops closed around the model |
| logic_cases | ≥ 6 | 14 |  |  |  |  | 14 | cases run, calibration failure among them |
| reset_unknowns | ≤ 0 | 0 |  |  |  |  | 0 | Icarus reset test |
| reset_outputs | ≥ 1 | 2,150 |  |  |  |  | 2,150 | Icarus reset test |
| setup_slack_slow | ≥ 0 ns | 0.0445 |  |  |  |  | 0.0445 | routed logic, slow corner alone, 5 % derate |
| setup_slack_fast | ≥ 0 ns | 0.209 |  |  |  |  | 0.210 | routed logic, fast corner alone, 5 % derate |
| hold_slack_slow | ≥ 0 ns | 0.0291 |  |  |  |  | 0.0291 | routed logic, slow corner alone, 5 % derate |
| hold_slack_fast | ≥ 0 ns | 0.0175 |  |  |  |  | 0.0175 | routed logic, fast corner alone, 5 % derate |
| route_violations | ≤ 0 | 0 |  |  |  |  | 0 | routed logic |
| flow_derate | ≥ 5 % | 5 |  |  |  |  | 5 | derate applied, early and late, in the flow's timing |
| capture_early (project) | ≥ 10 ps | 30.8 | 13.0 | 17.2 | 36.2 | 36.1 | 16.6 | schematic, over the logic's clamp |
| capture_late (project) | ≥ 10 ps | 14.0 | 16.7 | 17.5 | 10.9 | 12.1 | 11.6 | schematic, over the logic's clamp |
| margin_scan_ppm (project) | ≤ 2 codes | 0.145 |  |  |  |  | 0.100 | model, +200 ppm, 262,144 bits a code |
| pi_data_settle (project) | ≤ 0.5 ps | 0.084 | 0.395 | 0.160 | 0.080 | 0.085 | | schematic, worst code of the curve |
| pi_edge_settle (project) | ≤ 0.5 ps | 0.082 | 0.397 | 0.155 | 0.082 | 0.084 | | schematic, worst code of the curve |

Junction areas cost the slicer most: with the first pass's 7-fin tail it resolved in 51.1 and 54.4 ps at the slow corners, over the 45 ps limit, and the tail is now 16 fins. The faster slicer and the slower divider then left 9.35 ps of late capture margin at ff_cold, and the divider's 4 GHz flops were made faster (doc/failures.rst). The logic bench's two listed misses are the tracking scans at +-200 ppm, whose end codes come at 1 to 6 % BER instead of the 10 to 50 % they were written for; their logic checks pass (the edge code stays within the drift-line bound), and the item is on the pending list.

The lane bench at each corner, from the same run (schematic). Bits are those compared at the demux output. The eye is folded on the UIs after the first 1.4 ns (about 170 UI), and the model's eye is the superposition of its step-built pulse on the 127 bits of PRBS7. The transistors are noiseless in ngspice's transient, so no figure here shows a low error rate. The CTLE tail column is the lowest Vds of its upper stacked tail devices and that less their vdsat. The capture margins are the worst over every edge code and every offset of the logic's clamp, and the bus launch is q's change about the nearest ck2 fall.

| corner | codes (edge, offset) | bits, errors | eye at slicer inputs | model against schematic (height, width) | energy | CTLE upper tail Vds, less vdsat | td | worst capture margin (early, late) | bus launch | CPU a lane bit |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9, 15 | 141, 0 | 360.5 mV, 0.896 UI | 5.1 %, 5.8 % | 0.260 pJ/bit | 142 mV, 71 mV | 10.4 ps | 30.8 ps, 14.0 ps | -0.1 to 7.9 ps | 3.52 s |
| ss_cold | 2, 14 | 141, 0 | 402.4 mV, 0.867 UI | 2.7 %, 11.0 % | 0.197 pJ/bit | 103 mV, 44 mV | 11.9 ps | 13.0 ps, 16.7 ps | 0.8 to 10.4 ps | 3.46 s |
| ss_hot | 1, 15 | 137, 0 | 349.3 mV, 0.889 UI | 8.3 %, 5.5 % | 0.203 pJ/bit | 123 mV, 34 mV | 13.6 ps | 17.2 ps, 17.5 ps | -0.6 to 11.7 ps | 3.30 s |
| ff_cold | 49, 15 | 142, 0 | 367.8 mV, 0.918 UI | 5.3 %, 4.6 % | 0.333 pJ/bit | 158 mV, 99 mV | 8.2 ps | 36.2 ps, 10.9 ps | -0.4 to 5.6 ps | 3.64 s |
| ff_hot | 15, 15 | 141, 0 | 305.8 mV, 0.934 UI | 11.3 %, 1.9 % | 0.345 pJ/bit | 190 mV, 101 mV | 9.4 ps | 36.1 ps, 12.1 ps | -1.0 to 6.2 ps | 3.41 s |

Every BER is a model estimate under the noise and jitter that the model assumes and prints: transmitter and clock-path random jitter of 0.3 ps rms each, 1.0 mV rms of slicer noise on top of the CTLE's measured output noise (0.70 to 0.81 mV rms over 1 MHz to 32 GHz), a static slicer offset of 30 mV in the worse direction, and a 20 mV band about the threshold inside which a decision counts as an error. The estimate stops at 1e-30, so 30 is printed at every corner, for +-200 ppm with 0.2 UIpp and with 0.35 UIpp of sinusoidal jitter at 10 MHz (4 closed loops of 110,000 tracked words a corner, phase error 0.16 to 0.18 UIpp at 0.2 UIpp and 0.29 to 0.33 UIpp at 0.35 UIpp). The stretch rows are met: return loss at least 11 dB at every corner (12.05 dB at ss_cold is the least) and the BER estimate under 0.35 UIpp.

The logic goes through the kit's stock OpenROAD flow on asap7 by `flow/run.py` (the `flow` bench, `make flow`), with ck2 at 2 GHz, the word clock generated after the divide-by-2 register and a 5 % derate early and late. After the flow the script times the final layout again at each corner in a session of its own, with that corner's library alone and the flow's extracted parasitics, and the slack rows take those figures. With both corners loaded in one session, wck's capture path through its gating register took fast-corner clock delays against slow-corner data, and that mixed session's figures are printed beside the rows (setup -0.066 ns at the slow corner in the run above). q's input delays are set from the lane's bus launch with junction areas (11.74 ps at most, -0.96 ps at least). Every statistic of the logic (scan counts, the 1 % limit, the checker's error count) is a registered running sum off the loop path, the scan keeps 33 saturating 16-bit counts without reset, the phase detector sums each half of its triples before a register and gives only its vote's sign to the loop, the loop and the interpolator decoders select among prepared next values, and the register read is registered. The flow routed 11,622 cells on 3,049 um2 with no routing violation. That is still over the logic's budget of 7,000 cells, which is on the pending list. The flow's own `make lvs` fails as installed, so it is not run.

The crossed-corner study (doc/crossed_corners.rst) and the wire-load study (doc/wire_load.rst) were run before the junction areas and the clock buffer and have not been run again, so their figures describe the earlier design. No analog layout is drawn on ASAP7, so there is no layout and no layout fault to plant in it. The layout step of the analog blocks is replaced by the wire-load study.

Three planted faults are patches that `signoff run` applies to a copy, each aimed at a row that it fails: the phase detector's vote inverted (`logic_bench`, 11 of 14 cases fail), the CTLE bias diode (N5 and N8 in series) drawn with 3780 fins a device instead of 378 (`ber`, an exponent of 0.3 at every corner against 30, because the CTLE's output common mode, the slicers' input level, rises to 0.645 V and the front end's gain halves), and one interpolator unit's I tail on its Q gate net (`pi_data_monotonic`, 2 reversals a curve at every corner). `signoff/pending` lists every open item with its reason, and it is printed by every CI run.

![tt eye](doc/plots/eye_tt.png)

![routed logic](doc/plots/routed_logic.png)

## Cost

A transistor lane bit costs 3.30 to 3.64 CPU seconds (the clean-clone CI run of commit c0d0857, 199 UI simulated a corner), against the architecture's target of 3, which all five corners exceed. In the run of commit eedbf52, with the same design, a lane bit cost 2.71 to 3.27 CPU seconds, and 2.43 to 2.63 in the quiet run of commit 83b6bcb without junction areas. The run above shared its first nine minutes with the tests of a stopped CI run, which raised every bench's CPU seconds by a few tenths against the run of commit eedbf52. Sharp sources behind their own 50 ohm and shunt capacitor and a 1 ps step limit are used throughout. The block measurements that the model is built from (both interpolator curves, the full-swing step, the slicer instant and the noise) are made once a corner in a sign-off run and shared by the lane, model, margin and pi benches, and a fault's run reads the curves that its patch leaves untouched from the main run. Both interpolators step through their codes together on the clock buffer, each with its own code sources, loads and supply, in two transients side by side (codes 0 to 31 and 32 to 63), each settling from its own operating point. The model costs about 120 us a word and the exchange with the RTL in Verilator about 90 us a word.

CPU seconds of each bench and fault in the clean-clone CI run of commit c0d0857, with the tests of a stopped CI run beside it for its first nine minutes:

| bench or fault | runs | CPU seconds a run | note |
|---|---|---|---|
| lane | 5 corners | 1,401 to 1,521 | 657 to 725 of lane transient, the rest block measurements and the bring-up |
| model | 5 corners | 174 to 183 | blocks from the lane's measurement at the same corner |
| margin | tt | 550 | 1.97 million words |
| margin_ppm | tt | 104 | 0.16 million words |
| pi | 5 corners | under 1 | curves from the block measurements |
| offset | ss_cold, ss_hot | 2,380, 2,326 | 140 transients of the front end and four slicers, three at a time |
| slicer | ss_cold, ss_hot | 109, 106 | |
| logic | one | 267 | 634,589 words |
| reset | one | 0.2 | |
| flow | one | 4,520 | 997 s of flow steps on 8 threads |
| rl | 5 corners | a few seconds | plain deck |
| fault ctle_bias_diode_fins (model bench) | 5 corners | 228 to 287 | front-end blocks simulated again, curves read from the main run |
| fault pi_unit_wrong_gate (pi bench) | 4 corners | 575 to 607 | both curves simulated again |
| fault logic_inverted_vote (logic bench) | one | 447 | |

The rows take about 18,100 CPU seconds, the faults about 4,100 and the tests beside them (`make test`) about 870. The run took 55.2 minutes in all (43.7 of rows and 10.7 of faults). The CTLE-driven offset bench is the largest simulation after the lanes: each of its 100 seeds is a transient of the front end and four slicers, searched in two rounds of eight points, and the kickback study's 20 paired seeds in three rounds of six. The flow takes the most CPU of any bench. In these runs the sign-off started it after most of the simulations (27 minutes into the run above), so its single-threaded steps leave cores idle near the end of the rows. The run before it, of commit eedbf52, took 47.5 minutes with the same rows, and the run of commit a705947, with one curve transient a corner, ran past 60 minutes because the interpolator fault's curves ran two corners at a time for about nine minutes each (doc/failures.rst).

## Set-up and use

The project needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model, xschem, Icarus Verilog, Verilator with a C++ compiler, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout's Python module in `$PYTHON_EXE`, Python 3.11 and the `signoff` command, which is the project's sign-off. Only a `SIGNOFF PASS` verdict is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

Two commands do all the set-up (they make a virtual environment in `.venv` from `requirements.txt` and netlist every schematic first):

```
make lane     # the transistor lane at tt with its block measurements, model and bring-up, printing its figures (about 15 CPU minutes)
make test     # the tests
```

`make signoff` runs `signoff run signoff/agarin.toml` on every row and corner, and `.ci/run` does all of the above on a clean clone. Longer sweeps run outside CI and record their results: `make lane-corners` (the lane at every corner), `make lane-crossed` (the lane at the crossed corners that are not locked, doc/lane_crossed.rst), `make crossed` (each block's shortest bench at the crossed corners, doc/crossed_corners.rst), `make rl-study` (the return-loss attempts, doc/return_loss.rst), `make wireload` (every bench again with the wire load doubled to 0.30 fF, doc/wire_load.rst, about 2.5 CPU hours at three benches at a time) `make margin-full` (the margin scan over the whole offset range 0 to 32 at tt), `make crossed-attempts` (the crossed-corner design attempts) and `make wireload-pi-screen` (the interpolator settling attempts). `make flow` runs the logic through the flow on its own. The flow's own `make lvs` fails as installed, so the script does not call it, and the routed logic has no LVS.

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
| `studies/` | the crossed-corner study, the return-loss attempts, the wire-load study, the slicer sizing attempts and the capture-timing attempts, run outside CI |
| `tests/` | pytest tests, test inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, logic reference, design review, design failures, studies and plots |
