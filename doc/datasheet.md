# touchrx receive channel datasheet

touchrx is one differential receive channel of a large-panel mutual-capacitance touch
controller on SKY130 1.8 V devices. It holds two adjacent RX electrodes at a virtual ground
and amplifies the difference of their currents, so the charge common to an untouched pair
cancels before it is amplified. Two class-AB second-generation current conveyors (CCIIs)
take the electrode currents at their X inputs. Their Z outputs are cross-wired, so each
input of a fully differential high-pass transimpedance amplifier (TIA) receives the
difference of the two currents. A source-follower buffer drives the sampling capacitors of
a later SAR ADC.

The channel is meant for amplitude-modulated multi-frequency excitation (AM-MFE). The TX
lines carry 16 tones from 0.1 to 1.6 MHz, each double-sideband modulated at 50 kHz, so the
touch information lies in 17 sideband bins at the odd multiples of 50 kHz from 50 kHz to
1.65 MHz. The high-pass servo of the TIA takes DC out of the output, and the pass band of
the channel covers the sidebands.

## Block diagram

```
 rxa ──► X  CCII A ──┬─ Z+ ──► zp ──┐
                     └─ Z− ──► zn ──┤
 rxb ──► X  CCII B ──┬─ Z+ ──► zn ──┼──► HP TIA ──► buffer ──► outp, outn ──► sampling capacitors
         (balance)   └─ Z− ──► zp ──┘      ▲  settle
 ref ── bias currents, vref (both Y), vcm ──┘  en, bias_trim[3:0]
```

The reference (ref) is a constant-gm beta multiplier with a start-up circuit and a 4-bit
trim. It gives the bias currents of the other blocks, vref for the Y inputs of both
conveyors and vcm for the TIA output common mode. The start-up kicks the core whenever en
is high and the core current is low, so the reference also restarts by itself if its core
ever collapses. vref comes from the divider through a second RC section with its pole near
1 kHz, which a start-up timer bypasses for about 0.14 ms after en (0.24 ms at ss), so vref
is at its level once the timer ends. The core holds both conveyors, their Z
mirrors and the balance array, a 5-bit trim of the Z-mirror gain of conveyor B that
matches it to conveyor A. The TIA has its feedback network, a common-mode feedback loop and
a second-order high-pass DC servo. The buffer is a pair of pfet_01v8_lvt source followers.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | Supply and ground |
| rxa, rxb | analog | RX electrodes, held at vref by the X followers |
| outp, outn | analog out | Buffered differential output, common mode at vcm (0.3 vdd) plus one source-gate voltage of the followers, which is near 1.25 V at the slow, cold corner and well below that at typical and at fast, hot corners |
| ibias_mon | analog out | Copy of the reference current, sinking, read with the pin held at 0.9 V |
| en | digital in | 1 powers the channel, 0 turns every bias current off |
| settle | digital in | 1 shorts the high-pass servo capacitors and clears the servo state |
| bias_trim[3:0] | digital in | Reference current trim, code 7 nominal, bias_trim[3] the most significant bit |
| bal_trim[4:0] | digital in | Z-mirror gain trim of conveyor B, code 16 nominal, bal_trim[4] the most significant bit |
| sense_a, sense_b | digital in | 1 connects that conveyor's Z outputs to the TIA, 0 steers them to the rails; both 1 is the differential mode A − B |
| gain[1:0] | digital in | Transimpedance of 1, 2, 4 and 8 times the nominal 5.5 kohm for codes 0 to 3, gain[1] the most significant bit |

The digital inputs are CMOS levels from vss to vdd. A higher bias_trim code raises the
reference current and a higher bal_trim code raises the gain of conveyor B. The step sizes
of both trims are reported in the results table (rows `bias_trim_step_min`,
`bias_trim_step_max`, `balance_step_min` and `balance_step_max`).

## Modes

sense_a and sense_b pick what the channel measures. With both at 1 the TIA takes the
difference of the two electrode currents (A − B), which is the normal mode. With one of
them at 0 that conveyor's Z copies are steered to the rails and the channel measures the
other electrode alone, which gives the absolute profile that pair differences lose (a
finger centred on a pair gives equal currents and no differential output). Both conveyors'
X followers stay on in every mode, so the panel stays terminated. Both pins at 0 leave the
TIA with no input.

gain[1:0] sets the transimpedance, and with it the output range. It does not widen the
input current range: the conveyors and the TIA carry the same current at every code, so no
code takes a larger TX amplitude than the nominal one. The output holds its linearity up to
about 0.2 V peak on each side at the slowest corner, 0.4 V peak differential, which sets
the largest peak input current of each code.

| gain | Transimpedance | Largest peak input current | A − B (sense_a = sense_b = 1) | One electrode (one sense pin at 0) |
|---|---|---|---|---|
| 0 | 5.5 kohm | 73 uA | fits | fits at the nominal TX amplitude (63 uA peak) |
| 1 | 11 kohm | 36 uA | fits | fits at half the nominal TX amplitude |
| 2 | 22 kohm | 18 uA | fits while the pair's difference stays under 29% of one electrode's current | does not fit |
| 3 | 44 kohm | 9 uA | fits while the pair's difference stays under 14% of one electrode's current | does not fit |

The peak currents are computed from the TX source of the testbenches (16 tones, 50 mV peak
envelope) through 2 kohm and 53 pF. The mode rows of the results table are measured at
each setting that they name.

## Operating conditions

The channel operates from a supply of 1.71 to 1.89 V over -20 to 85 C. Each row of the
results table is checked at the three corners below, unless the row names fewer.

| Corner | Devices | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss | slow | 1.71 V | -20 C | high |
| ff | fast | 1.89 V | 85 C | low |

Rows with samples are run on that many fixed-seed mismatch samples at each of their
corners, and the worst sample is reported.

## Electrode and load

Each RX electrode is expected to look like 2 kohm in series with 53 pF between its TX
line and the rx pin. This is the panel model of every channel testbench, with both
electrodes alike. The X followers hold the pins at vref, so the electrode current flows
into the conveyor and the pin voltage hardly moves.

Each output drives one sampling load of 250 ohm (the sampling switch) into 2 pF to vss.
Every channel testbench has this load in place on both outputs.

In the testbenches the digital pins are driven through 1 kohm, and ibias_mon is held at
0.9 V by a voltage source that reads its current.

## Production trim

Both trims are set once in production, at 27 C and 1.8 V, and the codes are kept at every
supply and temperature. The procedure is in trim/search.py, and trim/__main__.py runs it
on the simulated channel in the bias and reject testbenches. Every other channel testbench
runs step 2 first on its own sample (benches/include/bias.spice in the decks) and measures
at that bias_trim code.

1. Power the channel with en at 1, settle at 0, bal_trim at code 16, and ibias_mon held
   at 0.9 V.
2. Trim bias_trim on the ibias_mon current to 10 uA. A binary search sets the bits from
   bias_trim[3] down and keeps each bit while the current stays below 10 uA. Of the code
   found and the next code up, keep the one whose current is nearer 10 uA.
3. Trim bal_trim with the new bias_trim code in place. Drive both TX lines alike with a
   1 MHz tone, so the differential output is the untouched residual, and drive TX A alone
   to get the reference phase. A binary search sets the bits from bal_trim[4] down and
   keeps each bit while the part of the residual in phase with the electrode A response
   is positive, which means conveyor B is still the weaker one. Of the four codes from one
   below to two above the code found, keep the one with the smallest residual magnitude.
4. Store both codes.

In simulation we take the residual as the sum of the responses to electrode A alone and
electrode B alone. This is the same as driving both alike, because the response is a
small-signal one. The reject testbench then measures the untouched rejection (electrode A
alone over both alike) at the corner's own supply and temperature with the trimmed code,
and with code 16 for the untrimmed figure.

## Behavioural model

model/ holds a Verilog-A model of the channel for system simulation, one module for each
block: the reference (ref.va), one conveyor (conveyor.va, used twice in the core), the TIA
(tia.va) and the buffer (buf.va). model/cells.spice wraps them as subcircuits ref, core, tia
and buf with the pins of the transistor cells, so spice/touchrx.spice, the real top level,
runs over them unchanged. Every module is continuous in time and has no events, so OpenVAF
compiles it correctly.

| Block | What the model carries |
|---|---|
| ref | ibias_mon and the three bias outputs as current sinks set by bias_trim and en, vref and vcm as fractions of vdd |
| conveyor | X port impedance rx + s lx / (1 + s tx) from Y, Z+ and Z- copies with their signed gains and pole pairs, a static cubic compression of each copy, its sense pin, which removes both Z currents when low, and for B the gain against bal_trim |
| tia | Transimpedance with the second-order high-pass and one upper pole for each gain code, its virtual-ground input resistance, output common mode at vcm plus an offset, and settle |
| buf | Gain, pole and level shift of each follower |

The parameters are fitted at each corner by the model bench (`python3 -m model bench`, the
bench `model` of signoff/touchrx.toml). It runs the blocks on the extracted core and the
schematics of the other cells, fits them, writes parameters.spice into its run folder and
compiles the modules there with OpenVAF. To use the model, load each compiled module with
`pre_osdi`, then include parameters.spice and model/cells.spice before the top level. The
results table gives the model's channel gain against the transistors at 1 MHz
(`model_agreement`), the same at gain code 3 and with electrode A alone, the worse of the
two (`model_mode_agreement`), and its transimpedance at 1 MHz (`model_transimpedance`). The
TIA's transimpedance and poles are fitted from a block run at each of the four gain codes.

The model is fitted for the sideband band. The TIA's high-pass and upper pole are fitted from
30 kHz to 2 MHz, so below 20 kHz and above 2 MHz the model departs from the transistors, and
the upper -3 dB frequency is taken from the transistor benches only. Noise, supply
rejection and mismatch other than B's gain are not modelled, and the TIA and buffer are
linear. Records that run on the model, with their limits, are in doc/records.md.

## Results

The table below is built by `make datasheet RUN="..."` from a finished `signoff run
signoff/touchrx.toml`, with one line for every row of the specification and of the project.
Limit, Worst, Where and Status are the sign-off's own, from its spec/table.md. Worst is the
value with the least margin to the limit over every corner, sample and testbench parameter.
A row with no limit gives the range of its values, and a stretch row gates nothing.

The Netlist column says what was simulated. "extracted core" means the core extracted from
its drawn layout with the other cells from their schematics, and "schematic" a testbench
that holds no core. The model rows compare the Verilog-A model with the transistor-level
channel on the extracted core. The `fft_floor` testbench holds only an RC network that
checks the spectrum script.

<!-- begin generated by tools/datasheet.py from build/signoff/touchrx: results; do not edit -->
From signoff run signoff/touchrx.toml in the CI run of .ci/run on a fresh clone of commit 9a9f71e, in build/signoff/touchrx. The core netlist of this run is the extracted core; ref, tia and buf are simulated from their schematics.

| Row | Figure | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| `function_tt` | Touch signal transimpedance in the full AM-MFE frame, typical | at least 4000 ohm | 5536.8 ohm | tt | extracted core | met |
| `function` | Touch signal transimpedance in the full AM-MFE frame | at least 4000 ohm | 4904.6 ohm | ff | extracted core | met |
| `rejection` | Untouched rejection at 1 MHz after trim | at least 40 dB | 48.161 dB | ss sample 27 | extracted core | met |
| `rejection_stretch` | Untouched rejection at 1 MHz after trim, stretch | at least 50 dB (stretch) | 48.161 dB | ss sample 27 | extracted core | missed (stretch) |
| `rejection_untrimmed` | Untouched rejection at 1 MHz before trim, reported | reported | 36.503 to 63.499 dB | all runs | extracted core | measured (stretch) |
| `transimpedance` | Differential transimpedance, least from 50 kHz to 1.65 MHz | at least 4000 ohm | 4791.9 ohm | ff | extracted core | met |
| `flatness` | Transimpedance ripple from 50 kHz to 1.65 MHz | at most 1 dB | 0.50793 dB | ss | extracted core | met |
| `bandwidth` | Upper -3 dB frequency | at least 3 MHz | 5.3626 MHz | ss | extracted core | met |
| `x_impedance` | CCII X-node impedance at 1.6 MHz | at most 500 ohm | 101.55 ohm | ss | extracted core | met |
| `sideband_linearity` | Largest sideband deviation from ten times its tenth-amplitude value | at most 0.5 dB | 0.1207 dB | ss | extracted core | met |
| `offgrid_spur` | Largest sideband over the largest off-grid bin up to 5 MHz | at least 40 dB | 46.753 dB | ss | extracted core | met |
| `noise` | Input-referred current noise at 1 MHz, panel connected | at most 40 pA/rtHz | 21.323 pA/rtHz | ff | extracted core | met |
| `bias_accuracy` | Bias current error at 27 C and 1.8 V after trim | at most 4 % | 1.7286 % | ff | extracted core | met |
| `bias_drift` | Largest bias current change over supply and temperature with the trimmed code, reported | reported | 10.319 to 10.583 % | all runs | extracted core | measured (stretch) |
| `power` | Supply power, typical | at most 3 mW | 2.3218 mW | tt | extracted core | met |
| `x_stability` | X follower peaking, panel load none and full | at most 1 dB | -0.042689 dB | ff panel=1 | extracted core | met |
| `tia_stability` | TIA differential loop phase margin | at least 45 deg | 70.34 deg | ff | extracted core | met |
| `cmfb_stability` | TIA common-mode loop phase margin, panel load none and full | at least 45 deg | 62 deg | ss panel=0 | extracted core | met |
| `startup` | Reference start-up time after the supply or enable settles | at most 20 us | 0.73855 us | ss ramp=1u | extracted core | met |
| `model_agreement` | Model against transistors, channel gain at 1 MHz | at most 0.5 dB | 0.008291 dB | ss | model (against the extracted core) | met |
| `fft_floor` | Spectrum script floor: largest sideband over largest off-grid bin of an RC network | at least 90 dB | 214.45 dB | tt | no cell (bench netlist) | met |
| `headroom` | Least Vds - Vdsat over the signal path at 1, 1.7 and 3 times idle | at least 50 mV | 77.2 mV | ss | extracted core | met |
| `conveyor_gain_min` | Least Z over X current gain of either conveyor to zp or zn at 1 MHz, reported | reported | 0.95102 to 0.9563 | all runs | extracted core | measured (stretch) |
| `conveyor_gain_max` | Largest Z over X current gain of either conveyor to zp or zn at 1 MHz, reported | reported | 0.95634 to 0.95951 | all runs | extracted core | measured (stretch) |
| `conveyor_idle_a` | Output pair idle current of conveyor A, reported | reported | 50.2 to 79.1 uA | all runs | extracted core | measured (stretch) |
| `conveyor_idle_b` | Output pair idle current of conveyor B, reported | reported | 50.2 to 79.1 uA | all runs | extracted core | measured (stretch) |
| `zx_a` | X impedance of conveyor A at 1.6 MHz, reported | reported | 63.715 to 101.49 ohm | all runs | extracted core | measured (stretch) |
| `zx_b` | X impedance of conveyor B at 1.6 MHz, reported | reported | 63.762 to 101.55 ohm | all runs | extracted core | measured (stretch) |
| `gain_mismatch` | Untrimmed A-to-B gain mismatch of each sample, reported | reported | -1.4381 to 1.4909 % | all runs | extracted core | measured (stretch) |
| `balance_step_max` | Largest balance step over the 32 codes, reported | reported | 0.2091 to 0.2826 % | all runs | extracted core | measured (stretch) |
| `balance_step_min` | Smallest balance step over the 32 codes, reported | reported | 0.18636 to 0.24487 % | all runs | extracted core | measured (stretch) |
| `bias_trim_step_max` | Largest bias_trim step, in % of the code-7 current, reported | reported | 3.8358 to 3.9173 % | all runs | schematic | measured (stretch) |
| `bias_trim_step_min` | Smallest bias_trim step, in % of the code-7 current, reported | reported | 3.7982 to 3.8799 % | all runs | schematic | measured (stretch) |
| `vref_ratio` | vref over vdd, reported | reported | 0.58013 to 0.58016 | all runs | schematic | measured (stretch) |
| `vcm_ratio` | vcm over vdd, reported | reported | 0.30022 to 0.30026 | all runs | schematic | measured (stretch) |
| `highpass_corner` | High-pass -3 dB frequency of the TIA with the buffer, reported | reported | 16.762 to 24.35 kHz | all runs | schematic | measured (stretch) |
| `supply_rejection` | Supply over differential output at 0.1, 1 and 1.6 MHz, pins held at fixed levels | at least 60 dB | 67.896 dB | ss | extracted core | met |
| `supply_rejection_mismatch` | Supply rejection over 10 mismatch samples, reported | reported | 43.466 to 60.703 dB | all runs | extracted core | measured (stretch) |
| `supply_current` | Supply pickup referred to the input through the transimpedance, reported | reported | 68.228 to 69.662 nA/V | all runs | extracted core | measured (stretch) |
| `x_loop_stability` | X loop phase margin of either conveyor, panel load none and full | at least 45 deg | 68.44 deg | ff panel=1 | extracted core | met |
| `mirror_loop_stability` | Flipped-follower loops of the Z-mirror inputs, least phase margin | at least 45 deg | 54.01 deg | ff | extracted core | met |
| `servo_stability` | TIA high-pass servo loop phase margin | at least 45 deg | 116.2 deg | tt | extracted core | met |
| `startup_common_mode` | TIA output common mode against vcm after a supply ramp and after en | at most 30 mV | 5.3615 mV | ff ramp=100u | extracted core | met |
| `startup_x` | Each X node against vref after a supply ramp and after en | at most 10 mV | 4.1155 mV | ff ramp=100u | extracted core | met |
| `headroom_mismatch` | Least Vds - Vdsat over the signal path, 10 mismatch samples at ss | at least 50 mV | 69.72 mV | ss sample 3 | extracted core | met |
| `model_transimpedance` | Model channel transimpedance at 1 MHz, output over electrode A current | at least 4000 ohm | 4871.7 ohm | ff | model (against the extracted core) | met |
| `model_mode_agreement` | Model against transistors, channel gain at 1 MHz at gain code 3 and with electrode A alone, the worse | at most 0.5 dB | 0.030013 dB | ss | model (against the extracted core) | met |
| `model_phase_agreement` | Model against transistors, channel phase at 1 MHz, reported | reported | 0.1393 to 0.23067 deg | all runs | model (against the extracted core) | measured (stretch) |
| `gain_ratio` | Least transimpedance from 50 kHz to 1.65 MHz over 2, 4 or 8 times that of code 0, error | at most 5 % | 1.9654 % | ff gain_code=3 | extracted core | met |
| `gain_flatness` | Transimpedance ripple from 50 kHz to 1.65 MHz at each gain code | at most 1 dB | 0.58788 dB | ss gain_code=3 | extracted core | met |
| `gain_bandwidth` | Upper -3 dB frequency at each gain code | at least 3 MHz | 4.8859 MHz | ss gain_code=3 | extracted core | met |
| `gain_tia_stability` | TIA differential loop phase margin at each gain code | at least 45 deg | 72.37 deg | ff gain_code=3 | extracted core | met |
| `gain_cmfb_stability` | TIA common-mode loop phase margin at each gain code, panel load none and full | at least 45 deg | 59.84 deg | ff gain_code=3 panel=0 | extracted core | met |
| `gain_servo_stability` | TIA high-pass servo loop phase margin at each gain code | at least 45 deg | 99.55 deg | ff gain_code=3 | extracted core | met |
| `gain_noise` | Input-referred current noise at 1 MHz at each gain code, panel connected | at most 40 pA/rtHz | 20.85 pA/rtHz | ff gain_code=1 | extracted core | met |
| `gain_headroom_mismatch` | Least Vds - Vdsat over the signal path at gain code 3, 10 mismatch samples at ss | at least 50 mV | 69.72 mV | ss gain_code=3 sample 3 | extracted core | met |
| `startup_rearm` | Reference restart from the old latched dead state (core off, kick held off) at full supply | at most 20 us | 1 us | ss ramp=1u | extracted core | met |
| `isolation` | One conveyor off: output for the other electrode over output for its own, at 1 MHz, the worse of A and B | at least 40 dB | 87.897 dB | ff | extracted core | met |
| `mode_change_x` | Largest X against vref while sense_b steps from 1 to 0 and back | at most 10 mV | 6.5498 mV | ff | extracted core | met |
| `mode_change_settle` | Output return to within 1% after a sense_b step, settle low; five times the servo's 2Q/w0 at ss (14 us) | at most 70 us | 0.21753 us | ff | extracted core | met |
| `supply_rejection_sense` | Supply over differential output at 0.1, 1 and 1.6 MHz with B off | at least 60 dB | 22.714 dB | ss sense_code=1 | extracted core | missed |
| `transimpedance_sense` | Transimpedance of one electrode alone, least from 50 kHz to 1.65 MHz | at least 4000 ohm | 4793.2 ohm | ff sense_code=1 | extracted core | met |
| `flatness_sense` | Transimpedance ripple of one electrode alone from 50 kHz to 1.65 MHz | at most 1 dB | 0.52225 dB | ss sense_code=1 | extracted core | met |
| `bandwidth_sense` | Upper -3 dB frequency of one electrode alone | at least 3 MHz | 5.2429 MHz | ss sense_code=2 | extracted core | met |
| `offgrid_spur_mismatch` | Largest sideband over the largest off-grid bin, 10 mismatch samples at ss | at least 40 dB | 46.689 dB | ss sample 6 | extracted core | met |
| `offgrid_spur_3sigma` | Largest sideband over the largest off-grid bin, mean less three sigma of 10 mismatch samples at ss | at least 40 dB | 45.738 dB | ss, 3sigma of 10 samples | extracted core | met |
| `sideband_linearity_mismatch` | Largest sideband deviation, 10 mismatch samples at ss | at most 0.5 dB | 0.12862 dB | ss sample 8 | extracted core | met |
| `conveyor_hd2` | Second harmonic of zp - zn for 60 uA at 1.2 MHz into xa, core alone, reported | reported | -46.248 to -45.842 dB | all runs | extracted core | measured (stretch) |
<!-- end generated by tools/datasheet.py: results -->

## Plots

The first four plots are drawn by the same target from the same run as the table.

### Transimpedance

The shaded band holds the sidebands, from 50 kHz to 1.65 MHz, and the dashed line is the
limit of row `transimpedance`.

<!-- begin generated by tools/datasheet.py from build/signoff/touchrx: transimpedance; do not edit -->
![Transimpedance at the three corners](datasheet_transimpedance.png)

Differential transimpedance of the zt bench at tt, ss and ff, extracted core. From signoff run signoff/touchrx.toml in the CI run of .ci/run on a fresh clone of commit 9a9f71e, in build/signoff/touchrx.
<!-- end generated by tools/datasheet.py: transimpedance -->

### Output spectrum of a touched frame

The frame testbench drives the full AM-MFE frame on both electrodes with an 8% touch on the
1 MHz tone of electrode A, and benches/spectrum.py takes one 20 us window of the
differential output. The blue bins are the sidebands that carry touch information, and the
red bins lie between them, where only distortion and noise fall.

<!-- begin generated by tools/datasheet.py from build/signoff/touchrx: spectrum; do not edit -->
![Output spectrum of the touched frame](datasheet_spectrum.png)

Output spectrum of the frame bench at tt, extracted core. From signoff run signoff/touchrx.toml in the CI run of .ci/run on a fresh clone of commit 9a9f71e, in build/signoff/touchrx.
<!-- end generated by tools/datasheet.py: spectrum -->

### Rejection before and after trim

Each point is one mismatch sample. The gray strips are the untrimmed rejection (bal_trim at
code 16) and the colored strips the rejection with the trimmed code. The dashed line is
the limit of row `rejection` and the dotted line the stretch of row `rejection_stretch`.

<!-- begin generated by tools/datasheet.py from build/signoff/touchrx: rejection; do not edit -->
![Rejection before and after trim](datasheet_rejection.png)

Untouched rejection of the reject bench, 40 mismatch samples at each of tt, ss and ff, sorted, extracted core. From signoff run signoff/touchrx.toml in the CI run of .ci/run on a fresh clone of commit 9a9f71e, in build/signoff/touchrx.
<!-- end generated by tools/datasheet.py: rejection -->

### Model against transistors

The model testbench drives TX A alone and compares the differential output of the
Verilog-A model with that of the transistor-level channel.

<!-- begin generated by tools/datasheet.py from build/signoff/touchrx: model; do not edit -->
![Model against transistors](datasheet_model.png)

Gain and phase of the model (dashed) and the transistors (solid), model bench at tt, ss and ff, against the extracted core. From signoff run signoff/touchrx.toml in the CI run of .ci/run on a fresh clone of commit 9a9f71e, in build/signoff/touchrx.
<!-- end generated by tools/datasheet.py: model -->

### Drawn core

![Drawn core](core_layout.png)

The core as drawn by layout/core.tcl, about 298 by 281 um. The image is made by
`make layout_plot` from build/layout/core.gds and is not part of the sign-off run.
