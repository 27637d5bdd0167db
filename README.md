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

Two modes sit on top of the differential channel. sense_a and sense_b steer each
conveyor's Z copies into the TIA or to the rails, so the channel measures A − B (both on,
the default) or one electrode alone, and gain[1:0] sets the transimpedance to 1, 2, 4 or 8
times 5.5 kohm for the output range. Every channel bench first runs the production bias
search at 27 C and 1.8 V on its own sample and then measures at its corner, so every figure
below is of a trimmed part.

## Results

The core (both conveyors, their Z mirrors, the sense steering switches and the balance
array) is drawn in Magic and every channel bench simulates its extracted netlist, with the
other blocks from their schematics. Every figure below is from the CI run of `.ci/run` on a
fresh clone of commit 9a9f71e (`signoff run` on signoff/core.toml, crossings.toml and
touchrx.toml) and comes from the extracted core unless it says model. A second CI run, on
commit a6e81b6 after a fix to the decks' bias search for parts that trim to code 0, gave
identical values in every configuration. The schematic alone
was last run over every bench on commit d2d11e1, before the modes, and is not repeated
here. doc/datasheet.md gives every row of the 9a9f71e run. The tt column is at 1.8 V and
27 C; the worst corner is over tt, ss (1.71 V, -20 C, slow devices, high res and cap) and ff
(1.89 V, 85 C, fast devices, low res and cap). Every channel bench runs at the bias code
that the production search picks for its own sample. Rejection is over 40 fixed-seed
mismatch samples at each corner.

| Figure | Bench | Limit | tt | Worst |
|---|---|---|---|---|
| Touch transimpedance in the full AM-MFE frame | frame | at least 4 kohm | 5,537 ohm | 4,905 ohm (ff) |
| Untouched rejection at 1 MHz after trim, worst of 40 samples | reject | at least 40 dB (stretch 50 dB) | 52.9 dB | 48.2 dB (ss sample 27) |
| Untouched rejection before trim, worst of 40 samples | reject | reported | 36.5 dB | tt only |
| Untrimmed A-to-B gain mismatch, 40 samples | reject | reported | -1.44 to 1.49 % | tt only |
| Least transimpedance, 50 kHz to 1.65 MHz | zt | at least 4 kohm | 5,372 ohm | 4,792 ohm (ff) |
| Transimpedance ripple, 50 kHz to 1.65 MHz | zt | at most 1 dB | 0.352 dB | 0.508 dB (ss) |
| Upper -3 dB frequency | zt | at least 3 MHz | 6.88 MHz | 5.36 MHz (ss) |
| X-node impedance at 1.6 MHz, both conveyors | zx | at most 500 ohm | 78.3 ohm | 102 ohm (ss) |
| Sideband deviation, full against one-tenth amplitude | lin | at most 0.5 dB | 0.0872 dB | 0.121 dB (ss) |
| Largest sideband over largest off-grid bin | lin | at least 40 dB | 48.9 dB | 46.8 dB (ss) |
| The same, 10 mismatch samples at ss | lin | at least 40 dB | | 46.7 to 48.5 dB |
| The same, mean less three sigma of the 10 samples | lin | at least 40 dB | | 45.7 dB |
| Sideband deviation, 10 mismatch samples at ss | lin | at most 0.5 dB | | 0.102 to 0.129 dB |
| Input-referred current noise at 1 MHz | noise | at most 40 pA/rtHz | 18.6 pA/rtHz | 21.3 pA/rtHz (ff) |
| Bias current error after trim | bias | at most 4% | 0.248 % | 1.73 % (ff) |
| Bias current drift over supply and temperature | bias | reported | 10.3 % | 10.6 % (ff) |
| Power | power | at most 3 mW | 2.32 mW | tt only |
| X follower peaking, panel none and full | xfollow | at most 1 dB | -0.055 dB | -0.043 dB (ff, panel full) |
| TIA differential loop phase margin | loops | at least 45 degrees | 74.5 deg | 70.3 deg (ff) |
| TIA common-mode loop phase margin, panel none and full | loops | at least 45 degrees | 62.2 deg | 62.0 deg (ss, panel none) |
| X loop phase margin, panel none and full | loops | at least 45 degrees | 71.8 deg | 68.4 deg (ff, panel full) |
| Mirror-input follower loops, least phase margin | loops | at least 45 degrees | 56.2 deg | 54.0 deg (ff) |
| High-pass servo loop phase margin | loops | at least 45 degrees | 116 deg | 116 deg (tt) |
| Reference start-up after a supply ramp or en | startup | at most 20 us | 0.558 us | 0.739 us (ss, 1 us ramp) |
| Reference restart from the old latched dead state | startup | at most 20 us | 0.716 us | 1.00 us (ss) |
| TIA output common mode against vcm after start-up | startup | at most 30 mV | 3.01 mV | 5.36 mV (ff) |
| X against vref after start-up | startup | at most 10 mV | 2.96 mV | 4.12 mV (ff) |
| Least Vds - Vdsat on the signal path at 1, 1.7 and 3 times idle | headroom | at least 50 mV | 86.0 mV | 77.2 mV (ss) |
| The same, 10 mismatch samples at ss, gain code 0 and 3 | headroom | at least 50 mV | | 69.7 to 75.3 mV |
| Supply over differential output, pins at fixed levels | supply | at least 60 dB | 68.5 dB | 67.9 dB (ss) |
| The same, 10 mismatch samples at tt | supply | reported | 43.5 to 60.7 dB | tt only |
| The same with B off (sense_code 1) | supply | at least 60 dB, pending | 24.2 dB | 22.7 dB (ss) |
| One electrode alone (sense_code 1 and 2): least transimpedance | zt | at least 4 kohm | 5,365 ohm | 4,793 ohm (ff) |
| One electrode alone: ripple and upper -3 dB frequency | zt | at most 1 dB, at least 3 MHz | 0.365 dB, 6.67 MHz | 0.522 dB (ss), 5.24 MHz (ss) |
| Isolation of a conveyor that is off, at 1 MHz | isolation | at least 40 dB | 91.8 dB | 87.9 dB (ff) |
| Largest X against vref while sense_b steps | modechange | at most 10 mV | 5.29 mV | 6.55 mV (ff) |
| Output back within 1% after a sense_b step, settle low | modechange | at most 70 us | 0.176 us | 0.218 us (ff) |
| Gain codes 1 to 3: least transimpedance against 2, 4 and 8 times code 0 | zt | within 5% | 0.50 to 1.55 % | 1.97 % (ff, code 3) |
| Gain codes 1 to 3: ripple and upper -3 dB frequency | zt | at most 1 dB, at least 3 MHz | 0.432 dB, 6.11 MHz | 0.588 dB, 4.89 MHz (ss, code 3) |
| Gain codes 1 to 3: TIA differential, common-mode and servo loop phase margins | loops | at least 45 degrees | 76.8, 60.0 and 101 deg | 72.4, 59.8 and 99.6 deg (ff, code 3) |
| Gain codes 1 to 3: input-referred noise at 1 MHz | noise | at most 40 pA/rtHz | 18.2 pA/rtHz | 20.8 pA/rtHz (ff, code 1) |
| Largest and smallest balance step of 32 codes | balance | reported | 0.246 and 0.217 % | 0.283 % (ff) and 0.186 % (ss) |
| Least conveyor current gain Z over X at 1 MHz | ccii | reported | 0.956 | 0.951 (ff) |
| Second harmonic of zp - zn, 60 uA at 1.2 MHz into xa, core alone | hd2 | reported | -46.1 dB | -45.8 dB (ss) |

Every locked row and every project row holds at every corner, but one: with conveyor B off
(sense_code 1) the supply reaches the output through electrode A with nothing to cancel it,
and the supply bench reads 22.7 to 25.4 dB against 60 dB. X carries 12 to 17 mV per volt of
supply, from the error amplifier's balance and the follower source. The row stands in
signoff/pending, and doc/design_notes.md ("Supply rejection with one conveyor sensed")
records three attempts. The thinnest margins elsewhere are rejection at ss (48.2 dB against
40 dB) and the follower source's headroom at fs and cold on the crossings (53.2 mV against
50 mV). The off-grid margin at ss, judged as mean less three sigma over 10 samples, is
45.7 dB; a fresh seed gives the spread in doc/design_notes.md.

Against the CI run of commit 657c9b2, whose benches ran at bias code 7, the rows moved with
two things at once: the bias search, which runs an ss part at codes 11 to 13 and an ff part
at code 2 or 3, and the core's larger idle current (follower sources at 9.4 uA, for the
off-grid margin). The two were not separated run by run. The off-grid margin at ss rose from
41.3 to 46.8 dB and rejection at ss from 45.8 to 48.2 dB, the X impedance at ss fell from
157 to 102 ohm, and headroom's worst corner moved from ff (72.5 mV) to ss (77.2 mV), all as
an ss part is no longer under-biased and ff no longer over-biased. Power at tt rose from
2.08 to 2.32 mW with the idle current, and noise at ff from 20.6 to 21.3 pA/rtHz. The TIA's
differential phase margin at ff fell from 82.9 to 70.3 degrees, mostly from the capacitance
of the steering switches and the gain branches' switches on zp and zn.

The drawn core is held by `signoff run signoff/core.toml` (the same CI run): zero DRC errors
in the kit's KLayout deck and Magic's full rules, an LVS match against xschem/core.sch, and
the X impedance of the extracted core alone (ccii bench), 76.7 to 83.9 ohm over tt, ss and ff
against at most 500 ohm. A planted slip in the drawing (tests/faults/layout_mno_no_dnwell.patch,
the deep n-well left out under MNO) is caught there by LVS. The core measures 301 by
330 um.

`signoff run signoff/crossings.toml` runs the short benches on the extracted core at seven
crossings of process, supply, temperature and passives that the locked corners do not
cover: ss at 1.71 V and 85 C, ff at 1.89 V and -20 C, ff at 1.71 V and 85 C, sf and fs at
1.71 V and -20 C, ss with res and cap low, and ff with res and cap high. Every row holds
there, in the same CI run:

| Figure | Limit | Worst over the crossings (extracted core) |
|---|---|---|
| Least Vds - Vdsat on the signal path at 1, 1.7 and 3 times idle | at least 50 mV | 53.2 mV (fs, 1.71 V, -20 C) |
| X-node impedance at 1.6 MHz, core alone | at most 500 ohm | 100 ohm (ss, 1.71 V, 85 C) |
| Least transimpedance, 50 kHz to 1.65 MHz | at least 4 kohm | 4.46 kohm (ss, res and cap low) |
| Transimpedance ripple | at most 1 dB | 0.56 dB (ff, res and cap high) |
| Upper -3 dB frequency | at least 3 MHz | 4.96 MHz (ff, res and cap high) |
| TIA differential and common-mode loop phase margins | at least 45 degrees | 68.3 degrees (ss, res and cap low) and 60.8 degrees (ff, -20 C) |
| X loop and mirror-input loop phase margins | at least 45 degrees | 70.5 and 53.5 degrees (ff, 1.71 V, 85 C) |
| Servo loop phase margin | at least 45 degrees | 116 degrees (ff, res and cap high) |

The plots in doc/ come from `make plots`, which runs the frame and zt benches at tt on the
extracted core and draws the built GDS: doc/frame_spectrum.png is the output spectrum of the
frame bench, doc/transimpedance.png the transimpedance of the zt bench and
doc/core_layout.png the drawn core. frame_spectrum.png and transimpedance.png were not
redrawn for the modes; the datasheet's plots are from the 9a9f71e run.

The Verilog-A model of the channel (model/) is fitted at each corner by the `model` bench
from block runs on the extracted core, with the TIA fitted at each of the four gain codes and
each conveyor taking its sense pin. Its channel gain from TX A to the output at 1 MHz is held
within 0.5 dB of the transistors' at the default settings (row model_agreement) and at gain
code 3 and with A alone (project row model_mode_agreement). In the 9a9f71e run it missed by
at most 0.0083 dB at the default settings and 0.030 dB in the modes (both at ss). Its
transimpedance at 1 MHz, held to at least 4 kohm by the project's row model_transimpedance,
was 5,487 ohm at tt, 6,030 ohm at ss and 4,872 ohm at ff. doc/records.md holds the records
that run on the model (linearity over amplitude, a 32-period frame spectrum and the trim
statistics of 10,000 draws), with the model's limits; they were not rerun for the modes.
Three planted circuit faults are caught by `signoff run signoff/touchrx.toml`: TIA feedback
resistors drawn too short (tests/faults/tia_rf_short.patch) fail model_transimpedance,
bias_trim wired in reverse bit order at the top level (tests/faults/bias_trim_reversed.patch)
fails bias_accuracy, and conveyor B's sense input wired to sense_a
(tests/faults/sense_b_on_sense_a.patch) fails isolation.

doc/datasheet.md is the datasheet of the IP: pins, modes, operating conditions, the
production trim, the behavioural model and the results table of every row with its worst
value, its corner and whether it comes from the model, the schematic or the extracted core,
with its plots. `make datasheet RUN="..."` builds its table and plots from a finished
`signoff run signoff/touchrx.toml`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| rxa, rxb | analog | RX electrodes, held at vref (0.58 vdd) by the X followers |
| outp, outn | analog out | Buffered differential output, each into 250 ohm and 2 pF, common mode at vcm (0.3 vdd) plus one source-gate voltage of the followers, which is near 1.25 V at the slow, cold corner and well below that at typical and at fast, hot corners |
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
| ref | xschem/ref.sch | Constant-gm beta multiplier with a start-up that re-arms, 4-bit trim, cascoded current outputs, vref (two RC sections) and vcm dividers |
| core | xschem/core.sch, layout/core.tcl | Both CCIIs, their low-voltage Z mirrors, the sense steering switches and the 5-bit balance array, drawn |
| tia | xschem/tia.sch | Fully differential TIA with Rf and Cf in eight switched branches a side (gain select), CMFB and a second-order high-pass DC servo |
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
whole check. On 8 cores it took 1,401 s (23 minutes) for `make clean` and `make test`, in
a fresh clone of commit 9a9f71e with an empty HOME, against an aim of 30 minutes (1,568 s on commit a6e81b6). The
netlists, the drawn core and its merged extraction took about half a minute, and the
configurations about 2 minutes (core), 1.5 minutes (crossings) and 21 minutes (touchrx, of
which the spec check took 1,141 s and the three planted circuit faults 96 s). The 120 reject
runs and the 13 lin runs are most of the touchrx time. The bias search that every channel
deck runs first adds about 4 s to each run. Two things keep the channel
runs short with the drawn core: the channel benches simulate Magic's extraction with each run
of parallel fingers merged into one instance (203 devices with the steering switches), and the trim session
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
