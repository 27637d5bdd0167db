# touchrx

touchrx is one differential receive channel of a large-panel mutual-capacitance touch
controller, built at transistor level on SKY130 1.8 V devices. Two class-AB translinear
second-generation current conveyors (CCIIs) hold two adjacent RX electrodes at a virtual
ground and copy their currents. The conveyors' Z outputs are cross-wired, so each input of a
fully differential high-pass transimpedance amplifier (TIA) receives the difference of the
two electrode currents, and the common charge of an untouched pair cancels before anything
amplifies it. A source-follower buffer drives the sampling capacitors of a later SAR ADC.
The panel is driven with amplitude-modulated multi-frequency excitation (AM-MFE): 16 tones
from 0.1 to 1.6 MHz, each double-sideband modulated at 50 kHz, so the touch information sits
in 17 sideband bins at odd multiples of 50 kHz.

```
 rxa ──► X  CCII A ──┬─ Z+ ──► zp ──┐
                     └─ Z− ──► zn ──┤
 rxb ──► X  CCII B ──┬─ Z+ ──► zn ──┼──► HP TIA ──► buffer ──► outp, outn ──► sampling capacitors
         (balance)   └─ Z− ──► zp ──┘      ▲  settle
 ref ── bias currents, vref (both Y), vcm ──┘  en, bias_trim[3:0]
```

## Results

The core (both conveyors, their Z mirrors and the balance array) is drawn in Magic and every
channel bench simulates its extracted netlist, with the other blocks from their schematics.
The extracted figures are from `signoff run signoff/touchrx.toml` in the CI run of `.ci/run`
on a fresh clone of commit 657c9b2 (CI runs on commits d2d11e1 and cb2296d gave the same
figures). The schematic figures are from one run of `signoff sim signoff/touchrx.toml` over
every bench with `--schematic`, on the tree of commit d2d11e1, whose circuits are those of
657c9b2, where the core has no wiring or well capacitance at all. doc/datasheet.md gives
every row of the 657c9b2 run, the model's among them. The tt column is at 1.8 V and
27 C; the worst corner is over tt, ss (1.71 V, -20 C, slow devices, high res and cap) and ff
(1.89 V, 85 C, fast devices, low res and cap). Rejection is over 40 fixed-seed mismatch
samples at each corner.

| Figure | Bench | Limit | Schematic, tt | Schematic, worst | Extracted, tt | Extracted, worst |
|---|---|---|---|---|---|---|
| Touch transimpedance in the full AM-MFE frame | frame | at least 4 kohm | 5,532 ohm | 4,897 ohm (ff) | 5,548 ohm | 4,908 ohm (ff) |
| Untouched rejection at 1 MHz after trim, worst of 40 samples | reject | at least 40 dB (stretch 50 dB) | 50.5 dB | 46.0 dB (ss sample 16) | 50.5 dB | 45.8 dB (ss sample 38) |
| Samples under the 50 dB stretch, of 120 | reject | reported | | 7 | | 9 (8 at ss, 1 at ff) |
| Untouched rejection before trim, worst of 40 samples | reject | reported | 35.3 dB | tt only | 35.2 dB | tt only |
| Untrimmed A-to-B gain mismatch, 40 samples | reject | reported | -1.08 to 1.70 % | tt only | -1.44 to 1.73 % | tt only |
| Least transimpedance, 50 kHz to 1.65 MHz | zt | at least 4 kohm | 5,349 ohm | 4,788 ohm (ff) | 5,363 ohm | 4,788 ohm (ff) |
| Transimpedance ripple, 50 kHz to 1.65 MHz | zt | at most 1 dB | 0.399 dB | 0.565 dB (ss) | 0.377 dB | 0.538 dB (ss) |
| Upper -3 dB frequency | zt | at least 3 MHz | 6.15 MHz | 4.99 MHz (ss) | 6.42 MHz | 5.19 MHz (ss) |
| X-node impedance at 1.6 MHz, both conveyors | zx | at most 500 ohm | 82.9 ohm | 140 ohm (ss) | 94.8 ohm | 157 ohm (ss) |
| Sideband deviation, full against one-tenth amplitude | lin | at most 0.5 dB | 0.0830 dB | 0.147 dB (ss) | 0.0883 dB | 0.165 dB (ss) |
| Largest sideband over largest off-grid bin | lin | at least 40 dB | 47.2 dB | 42.7 dB (ss) | 45.7 dB | 41.3 dB (ss) |
| The same, 5 mismatch samples at ss | lin | at least 40 dB | | 42.2 to 43.8 dB (ss) | | 40.5 to 43.3 dB (ss) |
| Sideband deviation, 5 mismatch samples at ss | lin | at most 0.5 dB | | 0.116 to 0.188 dB (ss) | | 0.133 to 0.172 dB (ss) |
| Input-referred current noise at 1 MHz | noise | at most 40 pA/rtHz | 17.6 pA/rtHz | 20.6 pA/rtHz (ff) | 17.6 pA/rtHz | 20.6 pA/rtHz (ff) |
| Bias current error after trim | bias | at most 4% | 0.246 % | 1.73 % (ff) | 0.246 % | 1.73 % (ff) |
| Bias current drift over supply and temperature | bias | reported | 10.3 % | 10.6 % (ff) | 10.3 % | 10.6 % (ff) |
| Power | power | at most 3 mW | 2.08 mW | tt only | 2.08 mW | tt only |
| X follower peaking, panel none and full | xfollow | at most 1 dB | -0.0357 dB | -0.0208 dB (ss panel=1) | -0.0214 dB | -0.0048 dB (ss panel=1) |
| TIA differential loop phase margin | loops | at least 45 degrees | 89.1 deg | 85.7 deg (ff) | 86.3 deg | 82.9 deg (ff) |
| TIA common-mode loop phase margin, panel none and full | loops | at least 45 degrees | 58.7 deg | 56.8 deg (ff panel=0) | 59.1 deg | 57.3 deg (ff panel=0) |
| X loop phase margin, panel none and full | loops | at least 45 degrees | 73.2 deg | 69.6 deg (ff panel=1) | 70.5 deg | 66.9 deg (ff panel=1) |
| Mirror-input follower loops, least phase margin | loops | at least 45 degrees | 63.0 deg | 61.2 deg (ff) | 57.6 deg | 55.7 deg (ff) |
| High-pass servo loop phase margin | loops | at least 45 degrees | 117 deg | 116 deg (ff) | 117 deg | 116 deg (ff) |
| Reference start-up after a supply ramp or en | startup | at most 20 us | 0.552 us | 0.600 us (ss ramp=1u) | 0.572 us | 0.585 us (ss ramp=1u) |
| TIA output common mode against vcm after start-up | startup | at most 30 mV | 2.83 mV | 8.23 mV (ff ramp=1u) | 2.83 mV | 8.16 mV (ff ramp=1u) |
| X against vref after start-up | startup | at most 10 mV | 2.86 mV | 3.68 mV (ff ramp=1u) | 2.86 mV | 3.68 mV (ff ramp=1u) |
| Least Vds - Vdsat on the signal path at 1, 1.7 and 3 times idle | headroom | at least 50 mV | 103 mV | 73.6 mV (ff) | 103 mV | 72.5 mV (ff) |
| The same, 10 mismatch samples at ss | headroom | at least 50 mV | | 81.2 to 89.3 mV (ss) | | 80.2 to 89.6 mV (ss) |
| Supply over differential output, pins at fixed levels | supply | at least 60 dB | 200 dB | 159 dB (ff) | 70.5 dB | 69.4 dB (ss) |
| The same, 10 mismatch samples at tt | supply | reported | 43.9 to 65.1 dB | tt only | 40.7 to 63.3 dB | tt only |
| Largest balance step of 32 codes | balance | reported | 0.252 % | 0.292 % (ff) | 0.253 % | 0.292 % (ff) |
| Smallest balance step of 32 codes | balance | reported | 0.223 % | 0.190 % (ss) | 0.223 % | 0.190 % (ss) |
| Least conveyor current gain Z over X at 1 MHz | ccii | reported | 0.957 | 0.951 (ff) | 0.957 | 0.951 (ff) |

Every locked row and every project row holds on the extracted core at every corner. The
thinnest margins are the off-grid margin at ss (41.3 dB nominal and 40.5 dB in mismatch
sample 2, against 40 dB) and rejection at ss (45.8 dB against 40 dB). Supply rejection
falls from 200 dB on the schematic to 70.5 dB on the extracted core because the drawn A and B
wiring still differ (doc/design_notes.md, "Supply rejection lost in the drawn core"). The
schematic run took 16 minutes on 8 cores.

The drawn core is held by `signoff run signoff/core.toml` (the same CI run): zero DRC errors in the kit's
KLayout deck and Magic's full rules, an LVS match against xschem/core.sch, and the X
impedance of the extracted core alone (ccii bench), 92.3 to 101.8 ohm over tt, ss and ff
against at most 500 ohm. A planted slip in the drawing (tests/faults/layout_mno_no_dnwell.patch,
the deep n-well left out under MNO) is caught there by LVS. The core measures 298 by
281 um.

`signoff run signoff/crossings.toml` runs the short benches on the extracted core at seven
crossings of process, supply, temperature and passives that the locked corners do not
cover: ss at 1.71 V and 85 C, ff at 1.89 V and -20 C, ff at 1.71 V and 85 C, sf and fs at
1.71 V and -20 C, ss with res and cap low, and ff with res and cap high. Every row holds
there, in the same CI run:

| Figure | Limit | Worst over the crossings (extracted core) |
|---|---|---|
| Least Vds - Vdsat on the signal path at 1, 1.7 and 3 times idle | at least 50 mV | 64.4 mV (fs, 1.71 V, -20 C) |
| X-node impedance at 1.6 MHz, core alone | at most 500 ohm | 121 ohm (ss, 1.71 V, 85 C) |
| Least transimpedance, 50 kHz to 1.65 MHz | at least 4 kohm | 4.45 kohm (ss, res and cap low) |
| Transimpedance ripple | at most 1 dB | 0.59 dB (ff, res and cap high) |
| Upper -3 dB frequency | at least 3 MHz | 4.82 MHz (ff, res and cap high) |
| TIA differential and common-mode loop phase margins | at least 45 degrees | 81.6 and 57.5 degrees (ss, res and cap low) |
| X loop and mirror-input loop phase margins | at least 45 degrees | 69.2 and 54.9 degrees (ff, 1.71 V, 85 C) |
| Servo loop phase margin | at least 45 degrees | 116 degrees (ff, res and cap high) |

The plots in doc/ come from `make plots`, which runs the frame and zt benches at tt on the
extracted core and draws the built GDS: doc/frame_spectrum.png is the output spectrum of the
frame bench, doc/transimpedance.png the transimpedance of the zt bench and
doc/core_layout.png the drawn core.

The Verilog-A model of the channel (model/) is fitted at each corner by the `model` bench
from block runs on the extracted core, and its channel gain from TX A to the output at 1 MHz
is held within 0.5 dB of the transistors' (row model_agreement). In the CI run of
`.ci/run` on a fresh clone of commit 657c9b2 it missed by 0.0052 dB at tt, 0.0043 dB at ss
and 0.0109 dB at ff. Its transimpedance at 1 MHz, held to at least 4 kohm by the project's row
model_transimpedance, was 5,492 ohm at tt, 6,029 ohm at ss and 4,881 ohm at ff.
doc/records.md holds the records that run on the model
(linearity over amplitude, a 32-period frame spectrum and the trim statistics of 10,000
draws), with the model's limits. Two planted circuit faults are caught by `signoff run
signoff/touchrx.toml`: TIA feedback resistors drawn too short (tests/faults/tia_rf_short.patch)
fail model_transimpedance, and bias_trim wired in reverse bit order at the top level
(tests/faults/bias_trim_reversed.patch) fails bias_accuracy.

doc/datasheet.md is the datasheet of the IP: pins, operating conditions, the production trim,
the behavioural model and the results table of every row with its worst value, its corner
and whether it comes from the model, the schematic or the extracted core, with its plots.
`make datasheet RUN="..."` builds its table and plots from a finished `signoff run
signoff/touchrx.toml`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| rxa, rxb | analog | RX electrodes, held at vref (0.58 vdd) by the X followers |
| outp, outn | analog out | Buffered differential output, common mode near 1.25 V, each into 250 ohm and 2 pF |
| ibias_mon | analog out | 10 uA copy of the reference current, sinking, measured with the pin at 0.9 V |
| en | digital in | 1 powers the channel, 0 turns every bias current off |
| settle | digital in | 1 clears the high-pass servo state |
| bias_trim[3:0] | digital in | Reference current trim, about 3.9% a step, code 7 nominal |
| bal_trim[4:0] | digital in | CCII B Z-mirror gain trim, about 0.25% a step, code 16 nominal |
| sense_a, sense_b | digital in | 1 steers that conveyor's Z copies into the TIA, 0 steers them to the rails; both 1 (A − B) is nominal |
| gain[1:0] | digital in | Transimpedance of 1, 2, 4 and 8 times 5.5 kohm for codes 0 to 3, code 0 nominal |

## Blocks

| Cell | Source | Function |
|---|---|---|
| ref | xschem/ref.sch | Constant-gm beta multiplier with start-up, 4-bit trim, cascoded current outputs, vref and vcm dividers |
| core | xschem/core.sch, layout/core.tcl | Both CCIIs, their low-voltage Z mirrors and the 5-bit balance array, drawn |
| tia | xschem/tia.sch | Fully differential TIA with Rf and Cf, CMFB and a second-order high-pass DC servo |
| buf | xschem/buf.sch | pfet_01v8_lvt source followers with their current sources |
| touchrx | spice/touchrx.spice | The channel over the four leaf cells |

The four leaf schematics are the sources and are drawn by hand, with the reason for each
size beside the device. layout/core.tcl draws the core with the kit's device generators in
Magic, and tools/merge_fingers.py turns the sign-off's extraction of it into the netlist that
the channel benches simulate, with each run of parallel fingers as one instance whose mult
keeps the kit's mismatch spread. The production trim is the Python package trim/, which drives one ngspice session
through libngspice in the kit's hsa compatibility mode, as the sign-off's decks run.
doc/design_review.rst holds the reviews of the plan and of the first cut, and
doc/design_notes.md the failures met during design.

## Building and testing

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice with
libngspice, OpenVAF, xschem, Magic, Netgen and KLayout, with the SKY130 kit under `$PDK_ROOT`.
Python 3 needs numpy, matplotlib and pytest, and `$PYTHON_EXE` (default /opt/eda/bin/python3)
needs KLayout's module for the layout plot. `.ci/run` installs the packages and runs the
whole check. On 8 cores it took 1,318 s (22 minutes) for `make clean` and `make test`, in
a fresh clone of commit 657c9b2 with an empty HOME, against an aim of 30 minutes. The
netlists, the drawn core and its merged extraction took half a minute, and the configurations
about 1.5 minutes (core), 1.5 minutes (crossings) and 19 minutes (touchrx, of which the spec
check took 1,063 s and the two planted circuit faults 68 s). The 120 reject runs and the 8
lin runs are most of the touchrx time. Two things keep the channel
runs short with the drawn core: the channel benches simulate Magic's extraction with each run
of parallel fingers merged into one instance (179 devices against 904), and the trim session
seeds every operating point from its first one (doc/design_notes.md, "Simulation time of the
extracted core").

| Command | What it does |
|---|---|
| `make` | Netlists the leaf cells, draws the core and runs the frame bench at tt, writing build/frame_spectrum.png |
| `make layout` | Draws the core into build/layout/core.gds |
| `make merged` | Extracts the drawn core with `signoff extract` and merges its parallel fingers into build/layout/core_merged.spice, the netlist that the channel benches simulate |
| `make test` | Unit tests, then `signoff run` on every configuration in signoff/ (core, crossings, touchrx), then prints signoff/pending |
| `make plots` | Refreshes the plots in doc/ from the frame and zt runs at tt and the built GDS |
| `make datasheet RUN="..."` | Rebuilds the results table and plots of doc/datasheet.md from the last `signoff run signoff/touchrx.toml`, named by RUN |
| `make records` | Fits the model at tt and runs the three records of doc/records.md into build/records |
| `signoff sim signoff/touchrx.toml BENCH --corner tt` | One bench at one corner, while designing |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in signoff/pending, the list of figures not yet met and parts
not yet built, which `make test` prints.
