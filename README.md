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

Every row of the specification at every corner, with its limit, is below, from the clean-clone CI run of commit 1743342 (`.ci/run`, `signoff run signoff/agarin.toml`). The datasheet (doc/datasheet.rst) gives each figure's margin, the kind of simulation and the bits behind it. Lane, eye and capture rows are schematic, with PRBS7 through the channel and the codes that the RTL found on that corner's model. ber and margin rows are model estimates. The flow rows are the routed logic, each corner timed alone on the flow's parasitics, with the slow figure in the slow row and the fast one in the fast row. No analog device in this run carries junction areas yet, so every analog figure is without junction capacitance (see the pending list).

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | kind |
|---|---|---|---|---|---|---|---|
| prbs_tt_errors | ≤ 0 | 0 |  |  |  |  | schematic |
| prbs_tt_bits | ≥ 127 | 141 |  |  |  |  | schematic |
| prbs_errors | ≤ 0 | 0 | 0 | 0 | 0 | 0 | schematic |
| prbs_bits | ≥ 127 | 141 | 141 | 137 | 141 | 142 | schematic |
| eye_height | ≥ 100 mV |  | 402.1 | 344.6 |  |  | schematic |
| eye_width | ≥ 0.4 UI |  | 0.867 | 0.896 |  |  | schematic |
| energy | ≤ 1 pJ/bit | 0.193 |  |  |  |  | schematic |
| model_height | ≤ 20 % | 6.1 | 3.08 | 7.92 | 7.16 | 12.8 | model against schematic |
| model_width | ≤ 20 % | 4.22 | 11.3 | 4.9 | 4.63 | 1.84 | model against schematic |
| ber | ≥ 12 | 30 | 30 | 30 | 30 | 30 | model estimate, BER = 10^-x |
| ber_sj035 (stretch) | ≥ 12 | 30 | 30 | 30 | 30 | 30 | model estimate, BER = 10^-x |
| margin_bits | ≥ 1,000,000 | 1,048,576 |  |  |  |  | model |
| margin_scan | ≤ 2 codes | 0.049 |  |  |  |  | model |
| return_loss | ≥ 10 dB | 16 | 12 | 12.3 | 21.8 | 21.8 | schematic |
| return_loss_11db (stretch) | ≥ 11 dB | 16 | 12 | 12.3 | 21.8 | 21.8 | schematic |
| slicer_resolve | ≤ 45 ps |  | 36.4 | 39.2 |  |  | schematic |
| slicer_offset | ≤ 30 mV |  | 19.6 | 21.8 |  |  | schematic, untrimmed |
| offset_seeds | ≥ 100 |  | 100 | 100 |  |  | schematic |
| pi_data_inl | ≤ 20 deg |  | 3.47 | 2.94 | 7.08 | 5.58 | schematic |
| pi_edge_inl | ≤ 20 deg |  | 3.42 | 2.93 | 7.09 | 5.6 | schematic |
| pi_data_monotonic | ≤ 0 |  | 0 | 0 | 0 | 0 | schematic |
| pi_edge_monotonic | ≤ 0 |  | 0 | 0 | 0 | 0 | schematic |
| logic_bench | ≤ 0 | 0, 2 listed misses |  |  |  |  | RTL self-checking bench in Verilator, loops closed around the model |
| logic_cases | ≥ 6 | 14 |  |  |  |  | cases run, calibration failure among them |
| reset_unknowns | ≤ 0 | 0 |  |  |  |  | Icarus reset test |
| reset_outputs | ≥ 1 | 2,150 |  |  |  |  | Icarus reset test |
| setup_slack_slow | ≥ 0 ns | 0.0445 |  |  |  |  | routed logic, slow corner alone, 5 % derate |
| setup_slack_fast | ≥ 0 ns | 0.210 |  |  |  |  | routed logic, fast corner alone, 5 % derate |
| hold_slack_slow | ≥ 0 ns | 0.0291 |  |  |  |  | routed logic, slow corner alone, 5 % derate |
| hold_slack_fast | ≥ 0 ns | 0.0175 |  |  |  |  | routed logic, fast corner alone, 5 % derate |
| route_violations | ≤ 0 | 0 |  |  |  |  | routed logic |
| flow_derate | ≥ 5 % | 5 |  |  |  |  | derate applied, early and late, in the flow's timing |
| margin_scan_ppm (project) | ≤ 2 codes | 0.100 |  |  |  |  | model, +200 ppm, 262,144 bits a code |

The logic bench's two listed misses are the tracking scans at +-200 ppm, whose end codes come at 1 to 6 % BER instead of the 10 to 50 % they were written for; their logic checks pass (the edge code stays within the drift-line bound), and the item is on the pending list.

The lane bench at each corner, from the same run (schematic). Bits are those compared at the demux output. The eye is folded on the UIs after the first 1.4 ns (about 170 UI), and the model's eye is the superposition of its step-built pulse on the 127 bits of PRBS7. The transistors are noiseless in ngspice's transient, so no figure here shows a low error rate. The capture margins are the worst over every edge code and every offset of the logic's clamp, and the bus launch is q's change about the nearest ck2 fall. The CPU a lane bit is from the clean-clone CI run of commit 83b6bcb on an otherwise quiet machine, whose figures equal these; the run of commit 1743342 shared the machine and took 3.11 to 3.35 CPU seconds a bit.

| corner | codes (edge, offset) | bits, errors | eye at slicer inputs | model against schematic (height, width) | energy | min tail Vds | td | worst capture margin (early, late) | bus launch | CPU a lane bit (quiet run) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 14, 15 | 141, 0 | 360.5 mV, 0.915 UI | 6.1 %, 4.2 % | 0.193 pJ/bit | 163 mV | 11.2 ps | 31.4 ps, 14.5 ps | 0.2 to 6.6 ps | 2.43 s |
| ss_cold | 7, 14 | 141, 0 | 402.1 mV, 0.867 UI | 3.1 %, 11.3 % | 0.150 pJ/bit | 117 mV | 12.6 ps | 17.3 ps, 18.7 ps | 1.1 to 8.6 ps | 2.47 s |
| ss_hot | 6, 15 | 137, 0 | 344.6 mV, 0.896 UI | 7.9 %, 4.9 % | 0.155 pJ/bit | 149 mV | 14.7 ps | 16.6 ps, 17.4 ps | 0.0 to 9.9 ps | 2.54 s |
| ff_cold | 52, 14 | 141, 0 | 370.8 mV, 0.923 UI | 7.2 %, 4.6 % | 0.250 pJ/bit | 175 mV | 8.9 ps | 37.5 ps, 11.6 ps | -0.2 to 4.5 ps | 2.63 s |
| ff_hot | 51, 15 | 142, 0 | 307.6 mV, 0.940 UI | 12.8 %, 1.8 % | 0.258 pJ/bit | 218 mV | 10.4 ps | 36.7 ps, 12.1 ps | -0.6 to 5.3 ps | 2.50 s |

Every BER is a model estimate under the noise and jitter that the model assumes and prints: transmitter and clock-path random jitter of 0.3 ps rms each, 1.0 mV rms of slicer noise on top of the CTLE's measured output noise (0.73 to 0.85 mV rms over 1 MHz to 32 GHz), a static slicer offset of 30 mV in the worse direction, and a 20 mV band about the threshold inside which a decision counts as an error. The estimate stops at 1e-30, so 30 is printed at every corner, for +-200 ppm with 0.2 UIpp and with 0.35 UIpp of sinusoidal jitter at 10 MHz (4 closed loops of 110,000 tracked words a corner, phase error 0.16 to 0.21 UIpp at 0.2 UIpp and 0.28 to 0.34 UIpp at 0.35 UIpp). The stretch rows are met: return loss at least 11 dB at every corner (12.04 dB at ss_cold is the least) and the BER estimate under 0.35 UIpp.

The logic goes through the kit's stock OpenROAD flow on asap7 by `flow/run.py` (the `flow` bench, `make flow`), with ck2 at 2 GHz, the word clock generated after the divide-by-2 register and a 5 % derate early and late. After the flow the script times the final layout again at each corner in a session of its own, with that corner's library alone and the flow's extracted parasitics, and the slack rows take those figures. With both corners loaded in one session, wck's capture path through its gating register took fast-corner clock delays against slow-corner data, and that mixed session's figures are printed beside the rows (setup -0.066 ns at the slow corner in the run below). Every statistic of the logic (scan counts, the 1 % limit, the checker's error count) is a registered running sum off the loop path, the scan keeps 33 saturating 16-bit counts without reset, the phase detector sums each half of its triples before a register and gives only its vote's sign to the loop, the loop and the interpolator decoders select among prepared next values, and the register read is registered. In the CI run of commit 1743342 the flow routed 11,622 cells on 3,049 um2 with no routing violation, with setup slack +0.0445 ns at the slow corner and +0.210 ns at the fast one and hold slack +0.0291 and +0.0175 ns (21,699 cells and -2.19 and -0.45 ns of setup before the restructuring). That is still over the logic's budget of 7,000 cells, which is on the pending list. The flow's own `make lvs` fails as installed, so it is not run.

The crossed-corner study (doc/crossed_corners.rst) found the CTLE output common mode outside its 0.45 to 0.52 V design range and the CTLE bias current 6.1 % high at crossings of process, supply and R and C spread. The CTLE tails and diode and the bias mirrors are now series stacks of two l=20n devices, and every study row is met at every crossing. The wire-load study (doc/wire_load.rst, cwire doubled to 0.30 fF) found every row met, with the slow-corner interpolator curves needing five cycles a code to settle, which four design attempts did not mend without other harm.

No analog layout is drawn on ASAP7, so there is no layout and no layout fault to plant in it. The layout step of the analog blocks is replaced by the wire-load study.

Three planted faults are patches that `signoff run` applies to a copy, each aimed at a row that it fails: the phase detector's vote inverted (`logic_bench`, 11 of 14 cases fail), the CTLE bias diode (N5 and N8 in series) drawn with 3780 fins a device instead of 378 (`slicer_offset`, 66.8 mV at ss_cold and 54.7 mV at ss_hot against 30 mV, because the CTLE's output common mode, the slicers' input level, rises to 0.645 V; its model eye closes too, with `ber` at an exponent of 0.3), and one interpolator unit's I tail on its Q gate net (`pi_data_monotonic`, 2 reversals a curve at every corner). `signoff/pending` lists every open item with its reason, and it is printed by every CI run.

![tt eye](doc/plots/eye_tt.png)

![routed logic](doc/plots/routed_logic.png)

## Cost

A transistor lane bit costs 2.43 to 2.63 CPU seconds (199 UI simulated a corner, clean-clone CI run of commit 83b6bcb on an otherwise quiet machine), within the architecture's target of 3. Sharp sources behind their own 50 ohm and shunt capacitor and a 1 ps step limit are used throughout. The block measurements that the model is built from (both interpolator curves, the full-swing step, the slicer instant and the noise) are made once a corner in a sign-off run and shared by the lane, model, margin and pi benches, and a fault's run reads the curves that its patch leaves untouched from the main run. The model costs about 110 us a word and the exchange with the RTL in Verilator about 80 us a word (Icarus took about 2,400 us a word on the same logic).

CPU seconds of each bench and fault in the clean-clone CI run of commit 83b6bcb, on an otherwise quiet machine. Its rows' figures equal those of the run of commit 1743342, which changed only how the logic bench reports a tracking scan that never started, and the inverted-vote fault's run below is the one of commit 1743342, because in the run of 83b6bcb that bench stopped on such a case.

| bench or fault | runs | CPU seconds a run | note |
|---|---|---|---|
| lane | 5 corners | 916 to 967 | 484 to 524 of lane transient, the rest block measurements |
| model | 5 corners | 137 to 142 | blocks from the lane's measurement at the same corner |
| margin | tt | 379 | 1.9 million words |
| margin_ppm | tt | 83 | 0.18 million words |
| pi | 4 corners | 0.5 | curves from the block measurements |
| offset | ss_cold, ss_hot | 267, 231 | 100 seeds |
| logic | one | 184 | 634,589 words |
| reset | one | 0.2 | |
| flow | one | 3,862 | 850 s of flow steps on 8 threads |
| rl, slicer | 5 and 2 corners | a few seconds | plain decks |
| fault ctle_bias_diode_fins (offset bench) | ss_cold, ss_hot | 280, 247 | |
| fault pi_unit_wrong_gate (pi bench) | 4 corners | 348 to 378 | both curves simulated again |
| fault logic_inverted_vote (logic bench) | one | 376 | 1.2 million words, run of commit 1743342 beside other simulations |

The rows take about 10,400 CPU seconds, the faults about 2,400 and the tests beside them (`make test`) about 500. By the architecture's rule (the longest chain at one corner, the lane at 967 s, plus the total CPU over 8 cores) the estimate is about 43 minutes. The clean-clone CI run of commit 83b6bcb took 37.4 minutes (the rows 29 minutes, the faults 8) with only short runs beside it, and ended in SIGNOFF FAIL because the logic bench stopped under the inverted-vote fault instead of counting its failures. The run of commit 1743342 passed (SIGNOFF PASS, exit 0) and took 71.1 minutes, because other simulations used four to five more cores of the machine throughout, which also raised every bench's CPU seconds by about a third (the flow took 5,171 CPU seconds and 1,710 s of flow steps). Before CI reaches 60 minutes by the architecture's rule, later work may add about 7,900 CPU seconds at 8 cores, or less where it lengthens the lane's chain. The junction areas, the clock buffer and the four-slicer benches land on the lane, pi and slicer benches (a lane costs 967 CPU seconds at worst now), the capture work on the lane and the margin bench, and the model work on the model and margin benches, and each states what it adds here.

Both interpolator curves now come from one transient, in which the data and edge interpolators step through their codes together on the clock buffer, each with its own code sources, loads and supply. On the pi bench (`signoff sim` at commit 1f71d16, schematic, 64 codes a curve, on a machine shared with other simulations) that transient took 554 CPU seconds at ss_hot and 599 at ff_cold, where the two transients before it took 537 and 427 (ss_hot) and 568 and 413 (ff_cold) on the same netlist. The fault that reruns the pi bench therefore costs about 40 % less, and the lane's block measurements run one curve process beside the front end instead of two, so the lane's chain is about as long as before. ss_cold and ff_hot were not run with the one transient.

| corner | INL data / edge (deg) | reversals | worst settle (ps) | tail headroom (mV) | CPU seconds of the curves |
|---|---|---|---|---|---|
| ss_hot, two transients | 3.23 / 3.22 | 0 | 0.25 | 76.6 | 537 + 427 |
| ss_hot, one transient | 3.20 / 3.19 | 0 | 0.26 | 76.9 | 554 |
| ff_cold, two transients | 6.83 / 6.84 | 0 | 0.08 | 153.4 | 568 + 413 |
| ff_cold, one transient | 6.44 / 6.45 | 0 | 0.08 | 154.4 | 599 |

The worst settle is checked against 0.5 ps. In the one transient the other interpolator on the buffer steps with the measured one instead of sitting at code 8, and the INL at ff_cold moved by 0.39 degrees with it. The cause was not traced.

## Set-up and use

The project needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model, xschem, Icarus Verilog, Verilator with a C++ compiler, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout's Python module in `$PYTHON_EXE`, Python 3.11 and the `signoff` command, which is the project's sign-off. Only a `SIGNOFF PASS` verdict is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

Two commands do all the set-up (they make a virtual environment in `.venv` from `requirements.txt` and netlist every schematic first):

```
make lane     # the transistor lane at tt with its block measurements, model and bring-up, printing its figures (about 15 CPU minutes)
make test     # the tests
```

`make signoff` runs `signoff run signoff/agarin.toml` on every row and corner, and `.ci/run` does all of the above on a clean clone. Longer sweeps run outside CI and record their results: `make lane-corners` (the lane at every corner), `make crossed` (each block's shortest bench at the crossed corners, doc/crossed_corners.rst), `make rl-study` (the return-loss attempts, doc/return_loss.rst), `make wireload` (every bench again with the wire load doubled to 0.30 fF, doc/wire_load.rst, about 2.5 CPU hours at three benches at a time) `make margin-full` (the margin scan over the whole offset range 0 to 32 at tt), `make crossed-attempts` (the crossed-corner design attempts) and `make wireload-pi-screen` (the interpolator settling attempts). `make flow` runs the logic through the flow on its own. The flow's own `make lvs` fails as installed, so the script does not call it, and the routed logic has no LVS.

## Tree

| folder | contents |
|---|---|
| `xschem/` | one schematic and symbol a block, the lane top `agarin_lane`, and the project's ASAP7 device, R, C and L symbols |
| `scripts/netlist.py` | netlists a schematic with xschem and adds 0.15 fF x cscale from every signal net to ground |
| `channel/` | the scikit-rf channel description, the fitted RLGC ladder and its generator |
| `agarin/` | bench sources, block measurements, the lane, model, interpolator, offset and logic benches, and their measurement code |
| `model/` | statistical eye, word-by-word lane model, jitter and BER estimate |
| `rtl/` | the logic, one module a file, top `agarin_logic` |
| `flow/` | the logic through the stock OpenROAD flow on asap7: its configuration, SDC and run script |
| `tb/` | the word bench and cocotb loop around the model (built with Verilator), the Icarus reset test and the tt model set's generator |
| `benches/` | plain ngspice decks (return loss, slicer resolve, block design decks) and the front-end agreement bench |
| `studies/` | the crossed-corner study, the return-loss attempts and the wire-load study, run outside CI |
| `tests/` | pytest tests, test inputs in `tests/cases/` and the planted logic fault in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, logic reference, design review, design failures, studies and plots |
