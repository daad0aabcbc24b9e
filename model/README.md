# Model

The model package builds the lane's statistical eye and a bit-level lane model from one corner's block measurements (`model.blocks.Blocks`): the full-swing pulse response at the slicer inputs, the four interpolator curves, the slicer's sampling instant and the CTLE's output noise. Times are absolute from the transmitter's origin, as in the lane bench, so a sampling phase of bit 0 means the same instant in both views.

## Assumptions

The figures below are not measured by any transistor run. `Assumptions.lines(blocks)` returns them as `name = value` lines, and every estimate must print them.

| field | default | use |
|---|---|---|
| `tx_rj_ps_rms` | 0.3 | transmitter random jitter, on every bit time |
| `clock_rj_ps_rms` | 0.3 | clock-path random jitter, on every slicer decision |
| `slicer_noise_mv_rms` | 1.0 | slicer input-referred noise, added in power to `Blocks.ctle_noise_mv_rms` |
| `slicer_offset_mv` | 30 | static slicer offset |
| `sensitivity_band_mv` | 20 | total width of the band about the threshold inside which a decision counts as an error |

## Statistical eye

`StatEye(blocks, assumptions)` computes the error rate of bit 0 against its sampling phase over two UIs about the eye centre. The cursors are h(t) = (pulse(t) - pulse[0]) / 2, refined from the 1/32 UI pulse to 1/256 UI with a monotone cubic so that sharp edges do not ring. Every cursor other than the main one is an independent +-1, so the eye does not depend on the pattern. The ISI distribution is built on 0.1 mV bins, the Gaussian noise is applied exactly to each bin, and the RJ of both sources is a Gaussian in time applied to the error rate. The antipodal eye is symmetric in the threshold, so the offset costs the same in either direction. The eye centre is the middle of the noiseless worst-case eye (main cursor less the sum of all others), and the lane model uses the same centre.

| call | returns |
|---|---|
| `eye.ber(phase_ps, threshold_mv=0)` | error rate at a phase, slicer at threshold plus offset |
| `eye.width_ui(target)` | width of the run of phases at or below the target, edges interpolated in log BER |
| `eye.height_mv(target)` | height of the BER contour at the middle of that run (the offset moves the slicer within it) |
| `eye.curve` | `PhaseCurve` of log10 BER on the phase grid |
| `eye.convolved(errors)` | `PhaseCurve` averaged over a histogram of phase errors |
| `eye.mean_ber(histogram)` | error rate averaged over a histogram of absolute sampling phases |
| `ber_estimate(blocks, assumptions, histogram)` | log10 BER over the closed loop's phase histogram (the exponent printed is its negative) |
| `bathtub(curve, blocks, edge_code, offsets, centre_ps)` | log10 BER at each data offset through the measured data curve, D0 and D180 averaged |
| `recorded_bathtub(curve, histograms, offsets)` | log10 BER at each data offset over the phases recorded there |
| `width_codes(offsets, log_ber, target)` | bathtub width in codes, edges interpolated in log BER between codes |

The RJ is cut at 12 sigma, so `ber_estimate` reports any rate below 1e-30 as 1e-30 (an exponent of 30 means at least 30). Error rates on the curves are held at 1e-300. `width_codes` raises `BathtubError` when a side of the bathtub stays below the target up to the last offset given, because such an edge cannot be placed.

## Lane model

`LaneModel(blocks, pattern=..., ppm=..., sj_uipp=..., sj_hz=..., seed=..., data_skew_ps=..., amplitude=...)` returns one 1 GHz word a call. `word(edge_code, data_code)` gives the two 16-bit bus words (earlier first) in the datasheet's bus order, and every decision in them uses the codes given for that word. Bits, jitter draws and noise draws are made in blocks of `block_words` words because they do not depend on the codes.

A bus word is four 125 ps clock periods. In period c the slicers decide at the times below, where the data curves are taken at the data code and the edge curves at the edge code.

| slicer | decides at | slot | bus bit |
|---|---|---|---|
| E270 | cke rise before D0 | edge 2c - 1 | q[12 + c] |
| D0 | ckd rise + sampling instant | data 2c | q[c] |
| E90 | cke fall after D0 | edge 2c | q[4 + c] |
| D180 | ckd fall + sampling instant | data 2c + 1 | q[8 + c] |

The data code is unwrapped over the run, so a wrap from 63 to 0 moves ckd on by one code and keeps every clock period. `data_skew_ps` delays both data samples. The voltage at a decision is built from the step at each transition, sum over the sent bits of (s_n - s_n-1) g(t - t_n), where g(t) = sum over k >= 0 of h(t - k UI) is the measured step less its starting level and t_n is the bit's send time moved by the transmitter jitter, plus Gaussian noise. Transmitter jitter therefore moves edges, and a run of equal bits carries none. The settled bits before the window enter as one step of the window's first bit at its send time without random jitter. Past the pulse's reach the step repeats its last UI, because the clocked slicers' kickback leaves a ripple on the settled level, so with no jitter the waveform equals the pulse superposition exactly. The step is looked up at 1/4096 UI.

A data decision inside the sensitivity band is made wrong, and an edge decision inside it is a coin toss from its own seeded stream. The slicer offset takes the sign that brings the threshold nearer the pattern's closer level at the eye centre (negative for the zeros pattern). The model counts its own data errors against the bits sent (`errors`, `bits_checked`), and records the sampling phase of D0 and D180 in each word's first period, as a phase of bit 0, into a histogram per data offset (`histogram()` and `histogram(offset)`). `clear()` starts the counts and histograms again, for example after bring-up.

`cost_per_word(model, words)` times `word()` over a fixed count of words in CPU seconds.

## Jitter

The transmitter's bit n is sent at n UI + delay(n UI), with delay(t) = base + A sin(2 pi f t) + ppm 1e-6 t and A = sj_uipp UI / 2. A positive ppm is a slower transmitter. Random draws come from numpy generators seeded with (seed, stream), one stream each for transmitter RJ, clock RJ, noise and the band's coin.

## Margins

`model.margins` gives the margins at 1e-12 of a closed loop's phase histogram: `timing_margin(curve, histogram)` shifts the whole histogram early and late and bisects each side's largest shift that keeps the mean BER at or below 1e-12, and `voltage_margin(eye, histogram)` does the same for a threshold shift beyond the assumed offset and band, in the worse direction. A histogram that fails at its own phases is first moved to its best shift, so one side comes out negative, and an eye shut everywhere gives minus half a UI or minus the offset. `with_settling(histogram, errors)` adds measured interpolator errors to every phase.

## Use

The margin-scan comparison takes the statistical eye with the phase histogram that the model recorded at each scanned offset:

```
eye = StatEye(blocks, assumptions)
log_ber = recorded_bathtub(eye.curve, {offset: model.histogram(offset) for offset in offsets}, offsets)
width = width_codes(offsets, log_ber, 1e-4)
```

or, through the data curve, the eye convolved with the phase errors about the trained offset's mean and anchored there:

```
trained = model.histogram(offset)
curve = eye.convolved(trained.errors())
log_ber = bathtub(curve, blocks, edge_code, offsets, eye.centre_ps, anchor=(offset, trained.mean_ps()))
```

`python -m model BLOCKS.json` prints the assumptions, the eye at 1e-12 and 1e-4 and the cost a word, and `make model-test` runs the model's tests.
