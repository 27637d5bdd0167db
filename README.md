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
The extracted figures are from `signoff run signoff/touchrx.toml` in CI; the schematic
figures are from `signoff sim signoff/touchrx.toml BENCH --schematic`, where the core has no
wiring or well capacitance at all. The tt column is at 1.8 V and 27 C; the worst corner is
over tt, ss (1.71 V, -20 C, slow devices, high res and cap) and ff (1.89 V, 85 C, fast
devices, low res and cap). Rejection is over 40 fixed-seed mismatch samples at each corner.

| Figure | Bench | Limit | Schematic, tt | Schematic, worst | Extracted, tt | Extracted, worst |
|---|---|---|---|---|---|---|
| Touch transimpedance in the full AM-MFE frame | frame | at least 4 kohm | 5,529 ohm | 4,893 ohm (ff) | 5,572 ohm | 4,921 ohm (ff) |
| Untouched rejection at 1 MHz after trim, worst of 40 samples | reject | at least 40 dB (stretch 50 dB) | 50.5 dB | 45.9 dB (ss sample 16) | 49.5 dB | 47.3 dB (ss, 18 of 40 samples) |
| Untouched rejection before trim, worst of 40 samples | reject | reported | 35.3 dB | tt only | 34.6 dB | tt only |
| Untrimmed A-to-B gain mismatch, 40 samples | reject | reported | -1.08 to 1.70 % | tt only | -1.84 to 1.86 % | tt only |
| Least transimpedance, 50 kHz to 1.65 MHz | zt | at least 4 kohm | 5,346 ohm | 4,782 ohm (ff) | not recorded | 4,782 ohm (ff, of ss and ff) |
| Transimpedance ripple, 50 kHz to 1.65 MHz | zt | at most 1 dB | 0.399 dB | 0.565 dB (ss) | not recorded | 0.539 dB (ss, of ss and ff) |
| Upper -3 dB frequency | zt | at least 3 MHz | 6.15 MHz | 4.99 MHz (ss) | not recorded | 5.19 MHz (ss, of ss and ff) |
| X-node impedance at 1.6 MHz, both conveyors | zx | at most 500 ohm | 82.9 ohm | 140 ohm (ss) | not recorded | 158 ohm (ss, of ss and ff) |
| Sideband deviation, full against one-tenth amplitude | lin | at most 0.5 dB | 0.0847 dB | 0.149 dB (ss) | not recorded | not recorded |
| Largest sideband over largest off-grid bin | lin | at least 40 dB | 47.2 dB | 42.7 dB (ss) | not recorded | not recorded |
| The same, 5 mismatch samples at ss | lin | at least 40 dB |  | 42.2 to 43.8 dB (ss) | not recorded | not recorded |
| Input-referred current noise at 1 MHz | noise | at most 40 pA/rtHz | 17.6 pA/rtHz | 20.6 pA/rtHz (ff) | not recorded | 20.6 pA/rtHz (ff, of ss and ff) |
| Bias current error after trim | bias | at most 4% | 0.246 % | 1.73 % (ff) | not recorded | not recorded |
| Bias current drift over supply and temperature | bias | reported | 10.3 % | 10.6 % (ff) | not recorded | not recorded |
| Power | power | at most 3 mW | 2.07 mW | tt only | not recorded | tt only |
| X follower peaking, panel none and full | xfollow | at most 1 dB | -0.0357 dB | -0.0208 dB (ss panel=1) | not recorded | -0.0046 dB (ss panel=1, of ss and ff) |
| TIA differential loop phase margin | loops | at least 45 degrees | 89.1 deg | 85.7 deg (ff) | 86.3 deg | 82.8 deg (ff) |
| TIA common-mode loop phase margin, panel none and full | loops | at least 45 degrees | 58.6 deg | 56.8 deg (ff panel=0) | 58.9 deg | 57.3 deg (ff panel=1) |
| X loop phase margin, panel none and full | loops | at least 45 degrees | 73.2 deg | 69.6 deg (ff panel=1) | 70.4 deg | 66.8 deg (ff panel=1) |
| Mirror-input follower loops, least phase margin | loops | at least 45 degrees | 63.0 deg | 61.2 deg (ff) | 57.5 deg | 55.5 deg (ff) |
| High-pass servo loop phase margin | loops | at least 45 degrees | 117 deg | 116 deg (ff) | 117 deg | 116 deg (ff) |
| Reference start-up after a supply ramp or en | startup | at most 20 us | 0.551 us | 0.61 us (ss ramp=1u) | not recorded | 0.538 us (ss, of ss and ff) |
| TIA output common mode against vcm after start-up | startup | at most 30 mV | 2.47 mV | 2.47 mV (tt ramp=1u) | not recorded | 1.54 mV (ss, of ss and ff) |
| X against vref after start-up | startup | at most 10 mV | 2.86 mV | 3.68 mV (ff ramp=1u) | not recorded | 3.67 mV (ff, of ss and ff) |
| Least Vds - Vdsat on the signal path at 1, 1.7 and 3 times idle | headroom | at least 50 mV | 103 mV | 73.6 mV (ff) | 103 mV | 72.5 mV (ff) |
| The same, 10 mismatch samples at ss | headroom | at least 50 mV |  | 81.2 to 89.3 mV (ss) | not recorded | not recorded |
| Supply over differential output, pins at fixed levels | supply | at least 60 dB | 200 dB | 159 dB (ff) | 52.5 dB, missed | 50.8 dB (ss), missed, pending |
| The same, 10 mismatch samples at tt | supply | reported | 43.9 to 65.3 dB | tt only | not recorded | tt only |
| Largest balance step of 32 codes | balance | reported | 0.252 % | 0.292 % (ff) | 0.253 % | not recorded |
| Smallest balance step of 32 codes | balance | reported | 0.223 % | 0.19 % (ss) | 0.223 % | not recorded |
| Least conveyor current gain Z over X at 1 MHz | ccii | reported | 0.957 | 0.951  (ff) | 0.957 | not recorded |

The schematic columns are from one run of `signoff sim signoff/touchrx.toml` over every
bench with `--schematic`. In the extracted columns, frame and reject are from the CI run of
`signoff run signoff/touchrx.toml` (frame at all three corners, reject with all 40 samples
at tt and the first 18 at ss), and the loops, headroom, balance and ccii figures at tt, the short benches at ss and ff and the
supply figures from `signoff sim signoff/touchrx.toml BENCH` on the extracted core. Supply rejection misses its
row on the extracted core and stands in signoff/pending (see doc/design_notes.md). The cells marked
"not recorded" are measured by every CI run on the extracted core, but the run made for this
table had not finished when the table was written.

The drawn core is held by `signoff run signoff/core.toml`: zero DRC errors in the kit's
KLayout deck and Magic's full rules, an LVS match against xschem/core.sch, and the X
impedance of the extracted core alone (ccii bench), 93.5 to 102.9 ohm over tt, ss and ff
against at most 500 ohm. A planted slip in the drawing (tests/faults/layout_mno_no_dnwell.patch,
the deep n-well left out under MNO) is caught there by LVS. The core measures 298 by
281 um.

`signoff run signoff/crossings.toml` runs the short benches on the extracted core at seven
crossings of process, supply, temperature and passives that the locked corners do not
cover: ss at 1.71 V and 85 C, ff at 1.89 V and -20 C, ff at 1.71 V and 85 C, sf and fs at
1.71 V and -20 C, ss with res and cap low, and ff with res and cap high. Every row holds
there:

| Figure | Limit | Worst over the crossings (extracted core) |
|---|---|---|
| Least Vds - Vdsat on the signal path at 1, 1.7 and 3 times idle | at least 50 mV | 64.4 mV (fs, 1.71 V, -20 C) |
| X-node impedance at 1.6 MHz, core alone | at most 500 ohm | 123 ohm (ss, 1.71 V, 85 C) |
| Least transimpedance, 50 kHz to 1.65 MHz | at least 4 kohm | 4.45 kohm (ss, res and cap low) |
| Transimpedance ripple | at most 1 dB | 0.59 dB (ff, res and cap high) |
| Upper -3 dB frequency | at least 3 MHz | 4.82 MHz (ff, res and cap high) |
| TIA differential and common-mode loop phase margins | at least 45 degrees | 81.6 and 57.5 degrees (ss, res and cap low) |
| X loop and mirror-input loop phase margins | at least 45 degrees | 69.1 and 54.7 degrees (ff, 1.71 V, 85 C) |
| Servo loop phase margin | at least 45 degrees | 116 degrees (ff, res and cap high) |

The plots in doc/ come from `make plots`, which runs the frame and zt benches at tt on the
extracted core and draws the built GDS: doc/frame_spectrum.png is the output spectrum of the
frame bench, doc/transimpedance.png the transimpedance of the zt bench and
doc/core_layout.png the drawn core.

The channel gain of the Verilog-A model against the transistors is not measured yet, because
the model is not built. signoff/pending lists it with the other parts still to come: the
model, the two planted circuit faults and the datasheet.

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
Magic. The production trim is the Python package trim/, which drives one ngspice session
through libngspice in the kit's hsa compatibility mode, as the sign-off's decks run.
doc/design_review.rst holds the reviews of the plan and of the first cut, and
doc/design_notes.md the failures met during design.

## Building and testing

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice with
libngspice, xschem, Magic, Netgen and KLayout, with the SKY130 kit under `$PDK_ROOT`.
Python 3 needs numpy, matplotlib and pytest, and `$PYTHON_EXE` (default /opt/eda/bin/python3)
needs KLayout's module for the layout plot. `.ci/run` installs the packages and runs the
whole check. With the extracted core in every channel bench, a whole CI run on 8 cores is far over the
30-minute aim: every channel simulation carries about three times the devices (each finger
of the drawn core is its own device), so a reject run takes about 250 s against 80 s on the
schematic. The CI run made for this table had spent 55 minutes when the table was written
(core 4 minutes, crossings 8 minutes, then the channel), and about 100 minutes is expected.

| Command | What it does |
|---|---|
| `make` | Netlists the leaf cells, draws the core and runs the frame bench at tt, writing build/frame_spectrum.png |
| `make layout` | Draws the core into build/layout/core.gds |
| `make test` | Unit tests, then `signoff run` on every configuration in signoff/ (core, crossings, touchrx), then prints signoff/pending |
| `make plots` | Refreshes the plots in doc/ from the frame and zt runs at tt and the built GDS |
| `signoff sim signoff/touchrx.toml BENCH --corner tt` | One bench at one corner, while designing |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in signoff/pending, the list of figures not yet met and parts
not yet built, which `make test` prints.
