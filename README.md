# Agarin

Agarin is a 16 Gb/s NRZ receiver slice for a port of a network-switch or retimer chip, on the ASAP7 predictive FinFET kit at 0.70 V (0.665 to 0.735 V) from -40 to 125 °C. It takes the pad through a 2 x 50 ohm termination, a source-degenerated CTLE and four StrongARM slicers clocked at half rate by two 6-bit phase interpolators, and TSPC demultiplexers bring the four 8 Gb/s streams to a 16-bit bus at 2 GHz. One UI is 62.5 ps. The analog blocks are xschem schematics simulated in ngspice. The logic (CDR, PRBS checker, margin scan, sequencer and registers) and the statistical-eye model are not built yet.

The data phase is trained rather than assumed. In this first lane, the lane bench chooses the codes with a first-cut model: the edge code at the transition crossing and the data offset at the middle of the noiseless PRBS7 eye, both taken from block measurements made in the same run.

## Block diagram

```
bench TX --- channel ---+-- agarin_term (2 x 50 ohm to vcm)
 (PRBS7)   (RLGC, stub,  |
           pads, AC cap) +-- agarin_ctle --+-- agarin_slicer D0   (ckd rise) --+
                                           +-- agarin_slicer E90  (cke fall) --+
                                           +-- agarin_slicer D180 (ckd fall) --+-- agarin_demux x4 -- q[15:0] @ 2 GHz
                                           +-- agarin_slicer E270 (cke rise) --+   agarin_div (on ckd)  ck2, ck2b
bench I/Q 8 GHz --+-- agarin_pi data (6 b) -- ckd/ckdb --> D slicers, divider
                  +-- agarin_pi edge (6 b) -- cke/ckeb --> E slicers
agarin_bias: currents of vdd / (7 kohm x rscale) for the CTLE and both interpolators
```

## Results

Figures of the lane bench at tt (0.70 V, 25 °C), schematic, PRBS7 through the channel, from the sign-off run of commit df18634 (`signoff run signoff/agarin.toml`, bench `lane`, corner tt). The lane ran 199 UI, the bus was compared over 141 bits, and the eye and energy were taken over the UIs after the first 1.4 ns. The codes came from the first-cut model in the same run (edge code 14, data offset 15). Nothing here shows a low error rate: the transistors are noiseless in ngspice's transient.

| figure | value | kind | bits |
|---|---|---|---|
| bits compared at the demux output | 141 | schematic | 141 |
| errors (data bits, and edge bits that contradict two equal sent bits) | 0 (0 data, 0 of 70 edges) | schematic | 141 |
| eye height at the slicer inputs | 383 mV | schematic | about 170 |
| eye width at the slicer inputs | 0.92 UI | schematic | about 170 |
| energy, termination to demux output | 0.189 pJ/bit | schematic | about 170 |
| noiseless superposition eye, height and width | 394 mV, 0.89 UI | first-cut model | 127 |
| model against transistors, height and width | 2.7 %, 3.0 % | model against schematic | 127 |
| minimum CTLE tail Vds over the transient | 33 mV | schematic | about 170 |

At ff_hot the same run gave 141 bits with no error, a 366 mV and 0.92 UI eye, 0.259 pJ/bit, and 6.2 % and 0.4 % model agreement. At ss_cold the lane ran but its eye measurement stopped on a window that was too tight; rerun offline on that run's waveforms with the corrected fold, it gives 141 bits with no error, a 336 mV and 0.95 UI eye, and a model height 21.4 % above the transistors. The lane stopped at ss_hot, where the data interpolator's curve measurement lost a crossing at its window edge, and ff_cold reached the bench's time limit, which has since been raised. The minimum tail Vds is below the tail's saturation voltage, so the CTLE headroom target of the design review is not met yet. `signoff/pending` lists every open row with its reason.

![tt eye](doc/plots/eye_tt.png)

## Set-up and use

The project needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model, xschem, Python 3.11 and the `signoff` command, which is the project's sign-off. Only a `SIGNOFF PASS` verdict is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

Two commands do all the set-up (they make a virtual environment in `.venv` from `requirements.txt` and netlist every schematic first):

```
make lane     # the transistor lane at tt, printing its figures (about 40 CPU minutes)
make test     # the tests
```

`make signoff` runs `signoff run signoff/agarin.toml` on every row and corner, and `.ci/run` does all of the above on a clean clone.

## Tree

| folder | contents |
|---|---|
| `xschem/` | one schematic and symbol a block, the lane top `agarin_lane`, and the project's ASAP7 device symbols |
| `scripts/netlist.py` | netlists a schematic with xschem and adds 0.15 fF x cscale from every signal net to ground |
| `channel/` | the scikit-rf channel description, the fitted RLGC ladder and its generator |
| `agarin/` | bench sources, block measurements, the lane bench and its measurement code |
| `benches/` | block design decks, and the behavioural views that closed the lane bench before the transistors |
| `tests/` | pytest tests of the measurement code, the channel and the behavioural views |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures and plots |
