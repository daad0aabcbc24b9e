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

Figures of the lane bench at tt (0.70 V, 25 °C), schematic, PRBS7 through the channel. The run that made them is `make lane` (`signoff sim signoff/agarin.toml lane --corner tt`); its folder is `build/signoff/agarin.sim.lane/spec/lane/tt`.

| figure | value | kind | bits |
|---|---|---|---|
| bits compared at the demux output | LANE_BITS | schematic | LANE_BITS |
| errors (data and contradicting edge bits) | LANE_ERRORS | schematic | LANE_BITS |
| eye height at the slicer inputs | LANE_HEIGHT mV | schematic | LANE_EYEBITS |
| eye width at the slicer inputs | LANE_WIDTH UI | schematic | LANE_EYEBITS |
| energy, termination to demux output | LANE_ENERGY pJ/bit | schematic | LANE_EYEBITS |
| noiseless superposition eye height | MODEL_HEIGHT mV | first-cut model | 127 |
| noiseless superposition eye width | MODEL_WIDTH UI | first-cut model | 127 |

The other corners run in CI and are open, as are every row of the model, the logic and the flow. `signoff/pending` lists each open item with its reason.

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
