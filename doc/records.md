# Records on the channel model

Some measurements are too long for CI or need far more runs than a transistor bench can
afford, so we run them on the Verilog-A channel model and keep the results here. The model
is the one that the model bench (model/bench.py) fits at tt to the blocks of the channel,
with the core taken from its extraction. Every figure below is therefore a figure of the
model of the extracted core at tt, not of the transistors.

`make records` runs `signoff sim signoff/touchrx.toml model --corner tt` and then
`python3 -m model.records lin frame trim`. Each record copies the fitted parameters and the
compiled modules into its own folder under build/records/, runs its decks there over
model/cells.spice with ngspice on one thread, and writes what it prints to build/records/NAME.txt
and a plot to build/records/NAME.png. `make records_lin`, `make records_frame` and
`make records_trim` run the model bench and then one record. A record that fails writes
its reason into its NAME.txt, the others still run, and the command exits non-zero.

The figures below are from one run of `make records` on one core, in the fresh clone of
commit cb2296d in which `.ci/run` had just passed, so the trim record read that CI run's
values.csv. The whole run took 89 s, most of it the model bench. The same target in the
fresh clone of commit 657c9b2, after its CI run, printed the same three results files and
drew the same plots, byte for byte. That model bench printed a
model-to-transistor error at 1 MHz of 0.0052127 dB in gain and 0.15004 degrees in phase, and
a model transimpedance of 5,492.3 ohm. None of the three records failed. The plots in this
page are build/records/lin.png, frame.png and trim.png of that run, copied to
doc/records_lin.png, doc/records_frame.png and doc/records_trim.png.

Note that the model has one nonlinearity only, the static compression of the conveyors' Z
copies (the a2 and a3 terms of model/conveyor.va, fitted to slow current ramps of the
extracted core). The TIA and the buffer are linear in the model. The distortion figures of
the first two records are far better than the transistors' (see below), so they must not be
read as margins of the channel.

## Linearity over amplitude

Electrode A is driven by the panel's txsource with amp from 0.1 to 2 and B sits on a quiet
source, as in benches/lin.sp. Each amplitude is one transient to 80 us, and its spectrum is
the 60 to 80 us window of benches/spectrum.py. The sideband deviation is the largest
deviation of a sideband bin from the same bin of the 0.1 run scaled by amp/0.1, and the
off-grid margin is the largest sideband over the largest even bin up to 5 MHz
(`spectrum.offgrid_margin`).

| TX amplitude (of full) | Largest sideband deviation | At | Off-grid margin |
|---|---|---|---|
| 0.1 | reference | | 87.72 dB |
| 0.2 | 0.002412 dB | 1,650 kHz | 82.08 dB |
| 0.5 | 0.00796 dB | 150 kHz | 74.35 dB |
| 1 | 0.03295 dB | 150 kHz | 68.4 dB |
| 1.5 | 0.0747 dB | 150 kHz | 64.89 dB |
| 2 | 0.1333 dB | 150 kHz | 62.4 dB |

The deviation grows about four times for each doubling of the amplitude and the off-grid
margin falls by 6 dB, as third- and second-order compression give. At full amplitude the
model gives 0.03295 dB and 68.4 dB, where the lin bench on the extracted core at tt gives
0.0883 dB and 45.7 dB (README results table). The model is well inside the limits of
0.5 dB and 40 dB even at twice the full amplitude, but by the comparison at full amplitude
that says little about the transistors.

![Sideband deviation and off-grid margin against TX amplitude, model of the extracted core at tt](records_lin.png)

## Long frame spectrum

This record takes the stimulus of benches/frame.sp (both electrodes on txsource, the 1 MHz
tone of A at 0.92 of full, an 8% touch) and runs it to 700 us. The FFT covers exactly 32
envelope periods (640 us) from 60 us on the frame bench's 10 ns grid, so its bins are
1,562.5 Hz wide, 32 of them for each 50 kHz bin of the CI window. Every component of the
stimulus repeats in 20 us, so a rectangular window leaks nothing. The bins up to 5 MHz fall
into three sets: the 17 sideband bins, the off-grid bins of the frame bench (even multiples
of 50 kHz from 100 kHz to 5 MHz), and the bins between the 50 kHz grid. Odd multiples of
50 kHz above 1.65 MHz belong to neither, as in the frame bench.

| Figure | Value |
|---|---|
| Largest sideband | 3.17915 mV at 1,050 kHz |
| Largest off-grid component, between the grid included | 0.954623 uV at 100 kHz, 70.4496 dB below the largest sideband |
| Largest bin between the grid | 145.817 dB below, at 1.5625 kHz |
| Floor between the grid, median | 198.787 dB below |
| Off-grid margin of the CI window (60 to 80 us) of the same waveform | 70.4484 dB |
| Touch transimpedance from the long spectrum | 5,553.53 ohm |
| From 100 us over 30 periods, largest bin between the grid | 174.771 dB below, at 1.66667 kHz |
| From 100 us over 30 periods, floor between the grid, median | 240.326 dB below |

The largest off-grid component sits on the 50 kHz grid, at the same bin and level as in the
CI window, and the finer bins find nothing else. Between the grid the spectrum is only what
is left of the start-up, largest at the lowest bin and falling towards 5 MHz, and it drops by
29 dB when the window starts 40 us later. This is what we expect, because every product of a
stimulus that repeats in 20 us falls on the 50 kHz grid. On the model, the frame bench's one
20 us window therefore misses no off-grid component. The frame bench on the extracted core at
tt prints frame_offgrid_db = 46.9494 (build/signoff/touchrx/spec/frame/tt of the same CI run),
against the model's 70.45 dB.

![Spectrum of the touched frame over 32 envelope periods, model of the extracted core at tt](records_frame.png)

## Trim statistics

The reject bench reports the A-to-B gain mismatch of each mismatch sample before trim (row
gain_mismatch, figure reject.mismatch_pct). It is the in-phase part of the untouched residual
over A's response at code 16, positive when B is short. The record reads the 40 values at tt
from build/signoff/touchrx/spec/values.csv, left by the last `signoff run
signoff/touchrx.toml`, and fails if the file or the rows are missing. Their mean is
0.00603779 % and their sample standard deviation 0.798442 %. From that normal
distribution the record draws 10,000 mismatches with numpy's default_rng and seed 1.

The model's responses come from one AC deck at 1 MHz, which gives the differential output
for electrode A alone and for B alone at each of the 32 balance codes, and both electrodes
driven alike at code 16 as a check of superposition. For each draw, B's responses are scaled
by the factor (1 - m) / (1 - m0), where m is the drawn mismatch and m0 = -0.000305635 % the
model's own at code 16, so the model at code 16 has exactly the drawn mismatch. The draw then
goes through the production search, `trim.search.search_balance`, and the rejection at the
code found and at code 16 is `trim.search.rejection_db` of A alone over A and B together,
as the reject bench computes it. The bias search of the reject bench is left out, because
no gain of the model depends on bias_trim.

Scaling the responses is exact for this model. Its AC solution is linear, and B's gain
enters only as a factor on the currents of B's Z copies (model/conveyor.va). B's X port,
and so its electrode current, does not depend on that factor, so scaling it scales B's
response and nothing else.

| Rejection at 1 MHz | Trimmed | Untrimmed (code 16) |
|---|---|---|
| Least | 58.3982 dB | 30.0466 dB |
| 0.1 percentile | 58.477 dB | 31.2832 dB |
| 1 percentile | 58.5962 dB | 33.6407 dB |
| 5 percentile | 58.9691 dB | 36.196 dB |
| 10 percentile | 59.4404 dB | 37.7328 dB |
| Median | 64.685 dB | 45.3518 dB |
| 90 percentile | 77.9959 dB | 59.6932 dB |
| Greatest | 85.4277 dB | 85.42 dB |
| Draws below 40 dB, of 10,000 | 0 | 2,065 |
| Draws below 50 dB, of 10,000 | 0 | 6,961 |

The codes found run from 3 to 29, so no draw ran out of trim range. After trim the
residual is at most about half a balance step (near 0.12 %), which keeps every draw above
58.40 dB. No draw passes 85.43 dB, trimmed or not, because the model's A and B differ in
phase by 53.5315 urad at 1 MHz, which the balance code cannot remove.

Before trim, about one draw in five is under 40 dB. After trim none is under 50 dB, but the
reject bench's 40 transistor samples at tt reach down to 50.5 dB after trim (README results
table), well under the model's least. The model draws only B's gain, so whatever else
differs between A and B in a transistor sample, such as their phase, is not in this record.
Treat the trimmed figures as the limit that the balance step alone sets.

![Untouched rejection of 10,000 mismatch draws before and after trim, model of the extracted core at tt](records_trim.png)

## Tests

tests/test_records.py checks the arithmetic of the three records on signals with known
answers (a scaled sideband table, waveforms of known tones, a response table whose best
balance code is known), and that a missing or garbled values.csv, waveform or response
table fails with its reason. It runs with the other unit tests in `make unit` and needs no
ngspice.
