# Agarin

Agarin is a 16 Gb/s NRZ receiver slice for a port of a network-switch or retimer chip, on the ASAP7 predictive FinFET kit at 0.70 V (0.665 to 0.735 V) from -40 to 125 °C. The pad is terminated 2 x 50 ohm behind a series coil a line, a source-degenerated CTLE drives four StrongARM slicers clocked at half rate by two 6-bit phase interpolators, and TSPC demultiplexers bring the four 8 Gb/s streams to a 16-bit bus at 2 GHz. One UI is 62.5 ps. The analog blocks are xschem schematics simulated in ngspice. The logic (deserialiser, bang-bang CDR, PRBS7 and PRBS15 checker, offset walk and registers) is SystemVerilog, and the statistical-eye and word-by-word model is Python.

The data phase is trained rather than assumed. The lane bench measures the blocks at its corner, builds the model from them, brings the RTL up on that model in Icarus, and then runs the transistor lane with the edge code and data offset that the RTL ended with. The sequencer finds the data offset by walking it with the PRBS checker until errors appear on each side, and the same walk with a longer dwell is the timing-margin scan.

## Block diagram

```
bench TX --- channel ---+-- agarin_term (2 x 50 ohm behind 460 pH, to vcm)
 (PRBS7)   (RLGC, stub,  |
           pads, AC cap) +-- agarin_ctle --+-- agarin_slicer D0   (ckd rise) --+
                                           +-- agarin_slicer E90  (cke fall) --+
                                           +-- agarin_slicer D180 (ckd fall) --+-- agarin_demux x4 -- q[15:0] @ 2 GHz -- agarin_logic
                                           +-- agarin_slicer E270 (cke rise) --+   agarin_div (on ckd)  ck2, ck2b         (RTL, 1 GHz words)
bench I/Q 8 GHz --+-- agarin_pi data (6 b) -- ckd/ckdb --> D slicers, divider                                              |
                  +-- agarin_pi edge (6 b) -- cke/ckeb --> E slicers                <-- edge and data codes ---------------+
agarin_bias: currents of vdd / (7 kohm x rscale) for the CTLE and both interpolators
```

## Results

Lane figures come from the clean-clone CI run of commit babf657 (`.ci/run`, `signoff run signoff/agarin.toml`), which gave the same lane figures as the runs of commits cb08188 and 2df145c, schematic, PRBS7 through the channel, with the codes that the RTL found on that corner's model (bring-up seed 7, offset clamp 0 to 28). Bits are those compared at the demux output. The eye is folded on the UIs after the first 1.4 ns (about 170 UI), and the model's eye is the superposition of its step-built pulse on the 127 bits of PRBS7. The transistors are noiseless in ngspice's transient, so no figure here shows a low error rate.

| corner | codes (edge, offset) | bits, errors | eye at slicer inputs | model against schematic (height, width) | energy | min tail Vds | td | worst capture margin (early, late) | CPU a lane bit |
|---|---|---|---|---|---|---|---|---|---|
| tt | 14, 15 | 141, 0 | 368.5 mV, 0.922 UI | 6.0 %, 4.0 % | 0.195 pJ/bit | 164 mV | 11.2 ps | 30.7 ps, 14.6 ps | 2.67 s |
| ss_cold | 7, 15 | 141, 0 | 397.7 mV, 0.878 UI | 1.7 %, 10.4 % | 0.149 pJ/bit | 126 mV | 12.6 ps | 35.0 ps, 18.7 ps | 2.65 s |
| ss_hot | 6, 15 | 137, 0 | 349.8 mV, 0.903 UI | 8.0 %, 4.5 % | 0.157 pJ/bit | 148 mV | 14.7 ps | 20.1 ps, 17.5 ps | 2.80 s |
| ff_cold | 52, 15 | 141, 0 | 382.9 mV, 0.927 UI | 7.5 %, 4.6 % | 0.253 pJ/bit | 177 mV | 8.9 ps | 33.2 ps, 11.6 ps | 2.91 s |
| ff_hot | 50, 15 | 142, 0 | 310.8 mV, 0.939 UI | 13.3 %, 2.1 % | 0.264 pJ/bit | 214 mV | 10.4 ps | 33.6 ps, 12.0 ps | 2.76 s |

The rows limited to one corner are met there: energy at tt (1.0 pJ/bit at most) and both eyes at the slow corners (100 mV and 0.40 UI at least). The capture margins are the worst over every edge code and every offset of the logic's clamp, and the project's own rows require 10 ps.

Block and logic figures, from `signoff sim` of each bench at the corner named:

| figure | value | kind and count | run |
|---|---|---|---|
| return loss at the pad, 100 MHz to 8 GHz | 16.05, 12.06, 12.29, 21.82, 21.82 dB (tt, ss_cold, ss_hot, ff_cold, ff_hot) | schematic, .ac | `rl` with the coil of commit 995dad3 |
| slicer resolve time, 20 mV at the CTLE common mode | 36.2 ps (ss_cold), 39.3 ps (ss_hot) | schematic, worse of two decisions | `slicer` at commit 7a2ab12 |
| slicer offset, mean plus 3 sigma | 19.9 mV (ss_cold), 21.6 mV (ss_hot) | schematic, 100 seeds | `offset` at commit 6c472c3 |
| interpolator INL (data, edge) and reversals | 3.49°, 3.44° (ss_cold); 2.88°, 2.87° (ss_hot); 7.07°, 7.09° (ff_cold); 5.58°, 5.60° (ff_hot); none at any corner | schematic, 64 codes a curve | `pi` in the CI run of commit babf657 |
| BER estimate, +-200 ppm with 0.2 UIpp and with 0.35 UIpp at 10 MHz | 1e-30 or lower at every corner (the estimate stops at 1e-30, so 30 is printed) | model, 4 closed loops of 110,000 tracked words a corner | `model` in the CI run of commit babf657 |
| phase error of the closed loop, peak to peak | 0.16 to 0.20 UI at 0.2 UIpp, 0.28 to 0.35 UI at 0.35 UIpp | model, 110,000 words a run | `model` in the CI run of commit cb08188 |
| logic bench | 0 failures of 12 cases | RTL in Icarus on the tt model set, 539,459 words | `logic` at commit bcfc215 |
| reset test | 0 unknown of 2150 output bits | RTL in Icarus | `reset` at commit bcfc215 |
| timing-margin scan, width at 1e-4 | scan 25.48 codes (edges 2.37, 27.84), statistical eye with the scan's phase errors 25.47 codes, error 0.015 codes | model, 1,048,576 bits a code at offsets 1 to 29 (1,900,871 scan words, 0 ppm, seed 31, clamp 0 to 30) | `margin` at commit ef62496 and in the CI run of commit babf657 |
| wire-load study, cwire doubled to 0.30 fF | every row meets its limit at every corner; slicer resolve 43.7 ps at ss_hot (limit 45 ps), early capture margin down by up to 4.8 ps, late capture margin 12.0 ps or more, margin scan width error 0.055 codes; the slow-corner interpolator curves need five cycles a code to settle | schematic, and model for the BER and margin rows, with each bench's own bit and word counts | `make wireload`, runs at commits cb31422 to ea40d34 listed in doc/wire_load.rst |

Every BER is a model estimate under the noise and jitter that the model assumes and prints: transmitter and clock-path random jitter of 0.3 ps rms each, 1.0 mV rms of slicer noise on top of the CTLE's measured output noise (0.72 to 0.85 mV rms over 1 MHz to 32 GHz), a static slicer offset of 30 mV in the worse direction, and a 20 mV band about the threshold inside which a decision counts as an error.

No analog layout is drawn on ASAP7, so there is no layout and no layout fault to plant in it. The layout step is replaced by a study that reruns every bench with the wire load doubled (doc/wire_load.rst).

Three planted faults are patches that `signoff run` applies to a copy: the phase detector's vote inverted (caught by `logic_bench`), the CTLE bias diode (N5 and N8 in series) drawn with 3780 fins a device instead of 378 (its modelled eye closes, and `ber` falls to an exponent of 0.3 at ss_cold in a run on a copy of commit 22641e0), and one interpolator unit's I tail on its Q gate net (each curve steps back twice, caught by `pi_data_monotonic`). The OpenROAD flow of the logic is not built yet. `signoff/pending` lists every open item with its reason, and it is printed by every CI run.

The plot below is the slicer-input eye of the tt lane run at commit e346ab6 (schematic, 141 bits compared), made by `make lane-eye`.

![tt eye](doc/plots/eye_tt.png)

The bathtub below is the margin bench's scan at tt against the statistical eye convolved with the phase errors recorded at each code (model, `signoff sim` at commit ef62496, 1,048,576 bits a code), made by `make margin-plot`.

![tt bathtub](doc/plots/bathtub_tt.png)

## Cost

A transistor lane bit costs 2.60 to 2.82 CPU seconds in the CI run of commit babf657, with the whole sign-off sharing the machine (199 UI simulated a corner), and 2.35 to 2.80 in runs of one corner at a time, with sharp sources behind their own 50 ohm and shunt capacitor and a 1 ps step limit. A lane bench at one corner costs about 980 CPU seconds in all, of which about 450 are the block measurements (both interpolator curves, the full-swing step and the noise) that the model is built from. The model costs 100 to 140 us a word and the exchange with Icarus 330 to 400 us a word, about 200 us of it in the RTL itself, so the margin bench's 1.9 million words take about 820 CPU seconds on top of its block measurements (1323 CPU seconds in all).

The CI estimate is the longest chain at one corner plus the total CPU over 8 cores. The longest chain is the margin bench, about 22 minutes. The sign-off's rows take about 5 x 980 s (lane) + 5 x 680 s (model) + 1320 s (margin) + 4 x 400 s (pi) + 2 x 270 s (offset) + 300 s (logic) + 60 s (rl, slicer, reset) = 12,100 CPU seconds, and the three faults' reruns about 5 x 570 s (model under the CTLE fault) + 4 x 350 s (pi under the interpolator fault) + 600 s (logic under its fault) = 4,850 CPU seconds, so the total is 17,000 CPU seconds, or 35 minutes on 8 cores. By that rule the estimate is 57 minutes before the set-up and tests (about 4 minutes), which is a bound rather than a forecast: the margin bench runs beside the other rows, and the faults' reruns start after the rows, where their own longest chain is a model bench of about 11 minutes. Counted by phase, the rows need about 27 minutes and the faults about 12, so about 43 minutes in all. The clean-clone run of `.ci/run` on commit 2df145c, alone on the machine, took 54.4 minutes on 8 cores: about 4 minutes of set-up and tests, 34 minutes for the sign-off's rows and 17 minutes for the faults' reruns. That is within the 60-minute limit but well over the 30 aimed at, and over the phase estimate, because the model and interpolator benches run two ngspice or Icarus processes each and the machine was loaded past its 8 cores. An earlier run on commit babf657 took 61 minutes while four to seven runs of the wire-load study shared the machine.

## Set-up and use

The project needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model, xschem, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout's Python module in `$PYTHON_EXE`, Python 3.11 and the `signoff` command, which is the project's sign-off. Only a `SIGNOFF PASS` verdict is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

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
| `tb/` | the Icarus word bench and cocotb loop around the model, the reset test and the tt model set's generator |
| `benches/` | plain ngspice decks (return loss, slicer resolve, block design decks) and the front-end agreement bench |
| `studies/` | the crossed-corner study, the return-loss attempts and the wire-load study, run outside CI |
| `tests/` | pytest tests, test inputs in `tests/cases/` and the planted logic fault in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, logic reference, design review, design failures, studies and plots |
