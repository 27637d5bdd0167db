# Design notes

Failures met while designing the channel, each with its cause and fix. Figures come from
schematic runs with the kit's models at the corner named.

## Reference (ref)

**Trim steps broken at ff.** Steps ranged from 0.08% to 6%. The lvt pass switches of the
trim fingers (W/L 0.42/0.35) leaked about 115 nA each into the mirror gate from the off
finger gates at 85 C. A regular-Vt pass fixed the leakage but barely conducted at ss and
-20 C, where the gate sits near 1.0 V, so the bit-3 gate settled slowly. The pass is now an
lvt device with L = 2, which leaks 0.5 nA at ff.

**Unequal current per finger.** The model's current per finger depends on nf, so a
2-finger device ran 4% weaker per finger than a 37-finger one, and the steps spread from
3.6 to 4.15% at ss. The bit fingers are now built from identical unit instances.

**Start-up latch set before the kick.** The first start-up circuit sensed the core through
a PMOS copy onto a floating node. Supply coupling and leakage pulled that node up during the
ramp, before the logic was alive, so the latch set without kicking. At tt the core never
started on a 1 us ramp and took 29 us on a 100 us ramp. A regular-Vt sense device never
tripped and left the kick stuck on at 47 uA. The core is now sensed through an NMOS copy of
the input device, whose gate stays at 0 during a ramp, and two 200 fF MIM capacitors set the
latch's power-up state.

**Monitor current alternating in transient.** With trapezoidal integration the monitor
current alternated by 0.09 uA from point to point and looked unsettled at 60 us. The block
bench uses Gear integration.

**Drift over supply and temperature.** With L = 2 mirrors the current moved 2.5% over
supply, and L = 4 brought it to 1.3%. The core NMOS at W/L 10/2 drifted -10 to +11% over
temperature, and 60/4 in weak inversion brought it to -8 to +9%.

**Bias search in every channel bench.** A bench at bias code 7 measured a part that never
ships, 23% under-biased at ss and a third over at ff. benches/include/bias.spice now holds
the production search as a control block, which ngspice runs ahead of the deck's own. It
sets vdd to 1.8 V with alterparam and a reset, so the supply, en and every pin level follow,
sets 27 C, and binary-searches bias_trim on the monitor current with four operating points,
the same steps as trim/search.py. The code above the last one under 10 uA is always the last
trial that failed, so the nearer of the two needs no fifth point. A second alterparam and
reset then put the deck back at its own corner with bias_code at the chosen code, and the
deck's own block measures as before. Decks whose supply or en are waveforms give their
sources dc levels (supply up, en high), which an operating point uses and a transient does
not. On 12 runs (tt, ss and ff, each nominal and 3 mismatch samples) the deck picked the code
that `python3 -m trim bias` picked on the same sample: 7, 7, 8, 7 at tt, 11, 11, 12, 11 at ss
and 3, 3, 3, 2 at ff (`signoff sim signoff/touchrx.toml zt --samples 3` and the same for
bias, c9ecbe9, extracted core). The search adds 3.7 s to a run at tt and 4.1 s at ss (the
zt deck alone under ngspice, 5.9 s against 2.2 s and 6.3 s against 2.2 s, with the same
figures), nearly all of it in the four operating points, because
each starts from nothing and goes through gmin stepping. A deck cannot seed them the way the
trim session does: nodesets need the first solution, and only a reload could carry it.
The loops bench runs the search in its first deck and passes the code to the second, and the
model bench runs it in a deck of its own and fits the blocks at that code.

**Noise deck read the wrong plot.** With the search ahead of it the noise deck failed on
`setplot noise1`: ngspice numbers plots in one sequence, so the noise plot came after the
search's operating points. The deck now reads the spectrum from the current plot, which
noise leaves there.

**Start-up held off by its own latch.** The first start-up armed a latch while en was low
and set it once the core passed 2 to 4 uA, after which only leakage held runb low and
nothing could fire the kick again. Released at full supply with the core off and the latch
set, the reference stayed at 0.2 nA for the whole 80 us of the startup bench's third case
(`signoff sim signoff/touchrx.toml startup --corner tt --at ramp=1u`, the bench of f098fce
on the ref.sch of c9ecbe9, extracted core), so a core that collapsed after start-up stayed dead until en was
toggled. The latch is gone: MHU now has its gate on vss and always pulls runb up with 1 to
1.9 uA, and MND pulls it down whenever the core runs, so the kick follows the core current
with en high. MRU, which set the latch while en was low, went with it. From the same forced
state the reference now settles in 0.73 us at tt, 1.0 us at ss and 0.62 us at ff (f098fce,
same command at each corner), the ramp and en cases are unchanged within 0.03 us, and the
bias bench reads the same error and drift. The pull-up adds 1.4 uA to the reference's
supply current at tt (refdc).

**Second vref section against start-up.** vref now passes through a second section of
5.6 Mohm (40 units of W 0.35, L 150) into 29 pF (16 MIM units of 30 um), a pole near
1 kHz, for the supply path with one conveyor off. Its time constant of 0.16 ms left vref
far from the divider after en (which starts it at vdd) and after a supply ramp, so X could
not follow it and the startup bench read 93 to 109 mV of X against vref at every corner,
against at most 10 mV. A PMOS (MBP) now shorts the resistor while a timer runs: a 9 nA
copy of the core current charges 1.35 pF, emptied while en is low, and two inverters
release the short 0.14 ms after en at tt (0.08 ms at ff, 0.24 ms at ss), when vref is within
0.1 mV of the divider. With it every startup row holds again: X within 4.0 mV of vref and
the common mode within 5.4 mV, worst at ff (4aa3341, `signoff sim signoff/touchrx.toml
startup --corner ff`, extracted core). The refdc bench read the ratios from a transient
that now ends long before vref settles, so it reads them from its operating point, where en
sits at its dc level, high. vref over vdd stays 0.58014 at tt.

The ripple on vref per volt of supply (supply bench, extracted core, 4aa3341 against
be1ec7d):

| Corner | 0.1 MHz | 1 MHz | 1.6 MHz |
|---|---|---|---|
| tt, one section | 343 mV | 54.1 mV | 34.2 mV |
| tt, two sections | 2.26 mV | 1.05 mV | 1.06 mV |
| ss, one section | 305 mV | 44.8 mV | 28.3 mV |
| ss, two sections | 1.48 mV | 0.94 mV | 0.94 mV |
| ff, one section | 386 mV | 66.5 mV | 42.3 mV |
| ff, two sections | 3.45 mV | 1.18 mV | 1.20 mV |

Above 0.3 MHz the second section no longer sets the ripple. About 30 fF from the conveyors'
Y input pair to nodes that move with vdd couple the rest in, so a larger capacitor would buy
little. Note also that X itself carries 14 mV per volt of supply from 1 kHz to 2 MHz with
vref and the bias currents on a clean supply (schematic core at ff), and 17.7 mV at 1 MHz on
the extracted core, from the conveyor's follower. That is 15 times the filtered vref and
sets the supply rejection with one conveyor off, about 35 dB, until the conveyor's own
rejection improves.

**Bench conditional read with the wrong sign.** In the startup deck a source level written
as `{case == 2 ? -vdd : 0}` came out as +vdd, so en sat at twice the supply in the en case.
The deck now writes such levels as products, for example `{-vdd * (startup_case == 2)}`.

## Conveyor pair (core)

**Z gains of 1.08 and 1.135.** Channel-length modulation of the lvt PMOS mirrors between
the 0.3 V input Vds and the 1.2 V copy Vds. Every copy is now cascoded from the same bias as
the input, and the Z- PMOS diode is cascoded with its gate at the cascode drain. The gains
are 0.993 to 0.996 at tt.

**Core current of 669 uA.** The follower devices and error amplifiers were halved and the
level-shift followers cut from 10 to 7.5 uA, for 598 uA.

**Z- PMOS diode short of headroom.** MPDI had 39 mV over Vdsat at three times idle at tt.
The upper level shift was raised (RBP from 108 to 116 um), for 65 mV.

**Balance steps 16% too large.** Narrow-width effect: a 0.5/1.25 PMOS unit carried 1.85
times its share of width and a 0.42 NMOS unit 0.78. The units are now 0.5/1.8 (PMOS) and
0.63/1.5 (NMOS).

**Output NMOS back bias.** With the output NMOS bulk in the substrate and its source at X
(about 1 V), the threshold rises by about 0.15 V at ss, -20 C and 1.71 V, and the level
shift under its gate runs out of room. The loop NMOS devices (MNO, MNF) therefore sit in deep
n-well with bulk tied to source, and the schematic carries 0.15 pF of estimated well
capacitance at each X node. The ccii bench run on a copy with those bulks at vss shows the
fault: the idle current falls to 15.8 uA at ss (44.0 uA with the wells) and Zx rises from 95
to 288 ohm.

**Mirror-input follower short of headroom at ff.** The PMOS follower device of the
low-voltage mirror input (MPCF) was 100 mV short at ff and three times idle. On the
low-current side the mirror device MPMI carries only 9.7 uA, so its |Vgs| is 0.257 V.
MPCF's Vds is that |Vgs| less MPMI's Vds, and MPMI needs 0.29 V at 180 uA, so no setting of
vbp serves both ends. A 100 kohm resistor (RSP) now carries 2.5 uA from a PMOS source (MPSH)
and holds the mirror gate about 0.25 V above the follower's drain, and the follower sink
MNCS was doubled to 5 uA. MPCF keeps 133 mV or more at ff.

**Z- PMOS diode cascode short of headroom at ff.** MPKD, between MPDI's drain and gate, was
55 mV short at three times idle for the same reason. It gets the same shift (RSD, MPSD), and
an NMOS sink (MNSD) returns the 2.5 uA so that MPDI's current stays equal to its copy.

**Shift resistor peaked the Z path.** Without a bypass the resistor in series with the
mirror gate capacitance resonated with the capacitance at the follower's drain near 13 MHz:
Z- peaked 8 dB at 16 MHz and the Z+ pole fell from 54 to 36 MHz. A 1.8 pF MIM capacitor
across each shift resistor brings the poles back to within 1 to 2 MHz of their old values
(Z+ 53.6 MHz and Z- 41.2 MHz at tt).

**NMOS follower MNCF at 45 mV at ff.** dp was moved down to 0.25 V above vss (RBN from 108
to 96 um), which still leaves MNMI 140 mV. RBP went from 116 to 128 um to give MPDI and the
copies room at three times idle.

**Supply pickup through a balance pin.** At ff, 1 V AC on vdd with bal_trim4 held at a
fixed level gave 9.4 mV of differential output (40.5 dB of supply rejection on the supply
bench), because the pass devices of B's array had the raw pin on their gates and their
leakage followed vdd minus the pin. Every bit now enters through two inverters on the core's
own supplies, and A's twin is built the same with its inputs tied. The supply bench reads
159 dB at ff with nominal devices.

**Level shifts set by I times R.** The vbn and vbp shifts and the mirror-input gate shifts
were a trimmed 2.5 uA through poly resistors, so they moved with the res corner while the
devices they bias move with the MOS corner and temperature. XMNCFA fell to -9 mV of
Vds - Vdsat at three times idle at ff, 85 C, 1.89 V with res high, and XMPZMB to 44 mV at
ss, -20 C, 1.71 V with res low. The vbn and vbp levels now come from lvt diodes (MBDN 1/3,
MBDP 1/1.1), so each sits one overdrive from its follower. PMOS diodes tried in place of the
gate shifts went the wrong way (XMNKM at -21 mV at ss with res low, XMPCF at 33 mV at ff
with res high), and a triode PMOS of the narrowest lvt width could not pass 2.5 uA at ss and
cold. The gate shifts are now lvt NMOS devices (MNGS, MNGD, 1/1.25) with the gate at vdd.

**Follower source short at fs and cold.** XMPSA had 32 mV at fs, -20 C, 1.71 V, where gn
sits 0.14 V under vdd at three times idle and MPS had a Vdsat of 0.105 V. The PMOS mirrors
from ib were redrawn at twice the width and L = 1.25, for 64.7 mV. L = 1 gave 68.5 mV but
raised the core current to 628 uA through channel-length modulation.

**Headroom moved with the simulator's compatibility mode.** Once the trim session read the
kit as the decks do (see Channel), MNCF had 47 mV at the hot ff crossings. MBDN went from
L = 3.5 to 3, which lowers dp by about 25 mV and leaves MNCF 74 mV at ff.

**Sense steering.** Each Z copy that reaches zp or zn (MPKP, MNKP, MPKI and MNZI of each
conveyor) ends in a pair of switches at its cascode drain. With the conveyor's sense bit high
an on switch (MRP for a PMOS copy, MRN for an NMOS copy) passes the copy into its TIA input.
With the bit low the on switch opens and a dump switch takes the copy to a rail: MDP sends a
PMOS copy to vss and MDN an NMOS copy to vdd. Every copy keeps conducting in both states, so
vbp, vbn and the Z- second mirrors never move. The pins sa and sb enter through two
inverters each, like the balance bits.

| Device | Type | W/L | Gate | Role |
|---|---|---|---|---|
| MRP, MRN | nfet_01v8 | 80/0.3, nf 32 | sst | on switch into zp or zn |
| MDP | nfet_01v8 | 5/0.3, nf 2 | ssb | PMOS copy to vss |
| MDN | pfet_01v8 | 10/0.3, nf 4 | sst | NMOS copy to vdd |
| MIP3, MIN3, MIP4, MIN4 | pfet_01v8, nfet_01v8 | 0.84/0.15, 0.42/0.15 | sa or sb | inverter pair |

The on switches sit near vcm with 1.2 V of gate drive. At ss, -20 C and 1.71 V each has
31 ohm and drops 4.8 mV at three times idle (155 uA), from operating points of the core alone
with the ccii bench's sources (scratch deck, schematic netlist of commit f7ad685). A copy is a
cascoded current source, so that drop does not change its current. The switches are regular-Vt devices because
they see full gate drive and leak less when open. They sit in deep triode, so the headroom
bench leaves them out and judges the cascodes above them. The first switches were drawn at
L = 0.15, where the kit's generator puts the gate contacts of alternate fingers at the bottom
whatever the option says and widens the finger pitch to 0.48 um. The drawn gate bar then
missed half the gates and Magic found 1,516 metal1 spacing errors. The switches are now
L = 0.3 at twice the width, where every gate contact fits on top.

With both bits high the extracted channel gives 5,365 ohm of least transimpedance, 0.36 dB of
ripple and 6.73 MHz of upper -3 dB frequency at tt. With sense_code 1 (A alone, zt bench) it
gives 5,358 ohm, 0.37 dB and 6.53 MHz, and with sense_code 2 (B alone, the zt bench driving B)
exactly the same figures. With A driven and only B sensed the output falls to 0.0076 ohm, so
an open conveyor's copies are isolated by more than 110 dB (`signoff sim
signoff/touchrx.toml zt --corner tt --at sense_code=3,1,2`, commit 11acf1e, extracted
core, where a separate deck drove B). On the schematic the same runs give 5,349, 5,345 and 5,345 ohm.
One electrode alone keeps at least 4,782 ohm (ff), at most 0.53 dB of ripple (ss) and an upper
-3 dB frequency of at least 5.26 MHz (ss) over tt, ss and ff, the same to four digits for A
and B. Rejection on the schematic at tt over the 40 samples is 52.8 to 75.0 dB after trim
(36.1 dB least before trim, untrimmed mismatch -0.96 to 1.55%, `signoff sim
signoff/touchrx.toml reject --corner tt --samples 40 --schematic`, commit b3d6228), and on the
extracted core 52.6 to 73.6 dB (33.5 dB least before trim, -1.56 to 2.12%).
With one conveyor sensed the supply bench reads 22.2 dB at tt (sense_code 1, commit e82cb91,
extracted core), because whatever moves X now reaches the output through one electrode with
nothing to cancel it.

**Common-mode dip at a sense change.** The modechange bench holds its rows (X within
6.6 mV of vref, outputs back within 1% in 0.22 us at worst), but its waveform at tt shows both
outputs dropping together from 1.09 to 0.80 V for about 0.2 us when sense_b falls, and rising
by 35 mV when it returns, while the differential output moves by at most 15 mV (scratch copy
of the bench's deck with its waveforms written out, commit 9a9f71e, extracted core). The
likely cause is the charge of the 80/0.3 steering switches' channels reaching zp and zn
together, which the TIA's common-mode loop then removes. This was not traced further. The
controller should not sample within 1 us of a sense change.

**Supply rejection with one conveyor sensed.** The row asks for 60 dB with B off, as with
both conveyors on. It is not met, and three attempts are recorded here.

1. vref's second RC section (see Reference) brought vref's ripple from 54 to 1.05 mV per
   volt at 1 MHz at tt, but the supply bench with sense_code 1 still reads 24.2 dB at tt,
   with 11.5 uA per volt into the TIA at 1.6 MHz (`signoff sim signoff/touchrx.toml supply
   --corner tt --at sense_code=1`, merged tree of the core, reference and TIA, extracted core).
   X itself carries 12 to 17 mV per volt of supply from 0.1 to 1.6 MHz at every corner, and
   it stays so with vref and the bias currents on a clean supply, so the conveyor makes it.
   The cause is the error amplifier's PMOS mirror load. Its diode sits at vdd less a PMOS
   Vgs (1.19 V at tt) while its output va sits near 1.0 V, so the amplifier balances only
   with an input offset of that difference over its gain (2.9 mV at tt), and the diode level
   moves one for one with vdd. With only the two load devices moved to a clean supply in a
   scratch deck, X fell from 14.7 to 3.2 mV/V at 1 MHz and from 12.2 to 0.33 mV/V at 100 kHz.
2. A folded-cascode error amplifier, tried on the schematic: the NMOS pair feeds two 5 uA
   PMOS sources from ib (W 60, L 1.25), whose currents fold through PMOS cascodes on vbp
   (W 10, L 0.5) into an NMOS mirror to vss (W 5, L 2). Both sides then see the same
   voltages and the balance no longer moves with vdd. X fell to 1.6, 4.2 and 6.9 mV/V at
   0.1, 1 and 1.6 MHz at tt (9.0 mV/V at 1.6 MHz at ss). What is left grows with frequency.
   To hold X, va must fall about 30 mV per volt of supply, and the loop, crossing over near
   10 MHz, leaves about a tenth of that at X at 1 MHz. The follower source MPS has only
   0.29 V across it at tt, so its current follows the supply, and the output NMOS drain sits
   0.25 V under vdd, so MNO's channel-length modulation (about 13 uS at idle) pushes the
   supply into X.
3. On top of that, MPS at twice the length (W 195, L 2.5) and the va capacitor from 22 to
   16 um a side, for a faster X loop: X carries 1.8, 2.5 and 3.9 mV/V at tt and at most
   4.7 mV/V (ss, 1.6 MHz), about 11 dB less than today, which would put the one-electrode
   rejection near 35 dB. The X loop's phase margin falls from 73.2 to 58.6 degrees at tt
   and from 69.8 to 54.2 degrees at ff, and xfollow peaks 0.88 dB at ff against 1 dB
   (schematic, scratch decks).

Neither change went into the drawn core, because neither reaches 60 dB and the second costs
a third of the X loop's phase margin. Under 1 mV/V of X ripple needs about four times less
correction at va, which means taking the supply off MPS (93 mV over Vdsat at ss near three
times idle, no room for a cascode) and off MNO's drain, or a loop crossover near 40 MHz.
The row stays in signoff/pending.

**Off-grid margin over mismatch.** The lin bench at ss, bias code 11 (the code that the bias
search picks for the nominal ss part, and the lowest that it picks over the ten samples, which
trim to 11 to 13), on the extracted core of commit 7750574 gave 43.73 dB nominal and 42.68 to
45.90 dB over the ten fixed-seed samples: mean 43.71 dB, sigma 0.89 dB, so a mean less three
sigma of 41.0 dB (`signoff sim signoff/touchrx.toml lin --corner ss --samples 10 --at
bias_code=11`). Every sample's largest off-grid bin was at 2.4 MHz with 2.8, 2.3 and 2.7 MHz
next, which are sum products of the strongest tones. The nominal part sits at the mean, so the
loss is mostly systematic.

The core alone shows where it comes from (a scratch version of the hd2 bench with 20 pF on xa
and the four copy currents saved, schematic netlist of commit 4c8981c at ss). The output pair's
currents carry the same 2nd harmonic, about 3.8 uA each, and the copies should cancel it at
zp - zn. The copies of the output PMOS current pass through the NMOS mirror (MNKP, and MPKI
behind the second mirror), and at 2.4 MHz they came out 3.3% larger and 3.6 degrees later than
the copies of the output NMOS current through the PMOS mirror (MPKP, and MNZI). The phase
part is the larger, and 0.55 uA of 2nd harmonic was left, 0.47% of the fundamental. The
residual falls with the idle current I0, as the plan's formula says, and a little faster,
because the mirror poles rise with their current: the level-shift follower current at 7.5,
9.4 and 11.25 uA gave I0 of 50.7, 61.0 and 71.6 uA and a 2nd harmonic of 0.47, 0.35 and 0.27%.

MPS and MNS now carry 9.4 uA (W 112.5 and 18.75 um, the same current density as before), so
the idle current rises by a fifth (61.0 uA in the core alone at ss with 10 uA into ib, and
50.2 uA in the channel's headroom bench at ss, code 11 and -20 C). That costs 0.24 mW: the
power bench reads 2.32 mW at tt against 2.08 mW (`signoff sim signoff/touchrx.toml power
--corner tt`, commit f7ad685, extracted core), and the core alone draws 750 uA in the ccii bench. Headroom holds with the
steering switches in place: 86.0, 77.2 and 82.5 mV at tt, ss and ff, and 70.8 to 78.1 mV over
the ten ss samples (headroom bench, commit f7ad685, extracted core).

| lin at ss, bias code 11, extracted core | Least | Mean | Sigma | Mean less three sigma |
|---|---|---|---|---|
| Commit 7750574, fixed seeds | 42.68 dB | 43.71 dB | 0.89 dB | 41.0 dB |
| Commit 11acf1e, fixed seeds | 45.67 dB | 46.92 dB | 0.86 dB | 44.3 dB |
| Commit 11acf1e, `--seed 11` | 45.87 dB | 46.97 dB | 0.70 dB | 44.9 dB |
| Commit 2360220, fixed seeds, bias code 7 | 43.05 dB | 44.29 dB | 0.83 dB | 41.8 dB |

With the bias search in every deck, each sample runs at its own trimmed code (10 to 14 over
the samples below). The CI run of `.ci/run` on a fresh clone of commit 9a9f71e gave the
first row, and `signoff sim signoff/touchrx.toml lin --corner ss --samples 10 --seed 23` on
the same tree the second (extracted core):

| lin at ss, trimmed code of each sample, extracted core | Least | Mean | Sigma | Mean less three sigma |
|---|---|---|---|---|
| Commit 9a9f71e, fixed seeds (CI) | 46.69 dB | 47.53 dB | 0.60 dB | 45.74 dB |
| Commit 9a9f71e, `--seed 23` | 45.63 dB | 46.92 dB | 0.67 dB | 44.90 dB |

The largest sideband deviation over these twenty samples is 0.135 dB. The headroom row at
gain code 3 over ten ss samples gives 69.7 to 75.3 mV in the CI run and 68.7 to 80.0 mV with
`--seed 23` (`signoff sim signoff/touchrx.toml headroom --corner ss --samples 10 --seed 23
--at gain_code=3`); in every sample the least margin is a core device, which the gain code
does not move.

The last row is at the decks' default bias code, where an ss part runs under-biased, and is
what the rows see until the bias search runs in every deck (`signoff sim signoff/touchrx.toml
lin --corner ss --samples 10`, nominal part 44.18 dB).

The nominal ss part went from 43.73 to 46.79 dB, and the largest sideband deviation over the
twenty new samples stayed at 0.14 dB or less. The hd2 bench (60 uA at 1.2 MHz into xa through
the electrode networks, core alone) now reads -47.2 dB on the schematic and -45.8 dB on the
extracted core at ss (`signoff sim signoff/touchrx.toml hd2 --corner ss`, commit b3d6228).
The extracted core reads worse, which fits wiring capacitance that lowers the mirror poles,
but this was not traced further.
With the switches and the larger idle current the extracted channel at tt keeps 68.7 dB of
supply rejection (67.3 dB at ss, 70.5 dB at ff), 78 ohm of X impedance, and phase margins of
77.9 degrees (TIA differential, down from 86.3 with the switches' capacitance on zp and zn),
61.3 (common mode), 71.8 (X loop, panel full) and 56.2 degrees (mirror inputs), commit
11acf1e.
The frame bench gives 5,533 ohm of touch transimpedance at tt, and noise rises from 17.6 to
18.6 pA/rtHz at tt with the larger mirror currents (commit 7febd88, extracted core).

The raised follower current costs headroom in its own source. At the fs, -20 C, 1.71 V crossing
MPS keeps 53.2 mV at three times idle, where it kept 64.4 mV before, because gn rises with the
followers' Vgs. This is now the thinnest headroom in the channel, and every crossing still
holds (`signoff run signoff/crossings.toml`, commit 7febd88). More margin there would take
wider bias mirrors from ib, MBP and every copy of it together, so that their ratios hold.

P-to-N symmetry of the copies and degeneration of the Z mirrors were not tried. Equal
phase in the two mirror paths at 2.4 MHz would attack the larger part of the residual, and
is the next thing to try if the margin is needed again.

## Transimpedance stage (tia)

**Output common-mode latch-up.** The outputs settled at 1.34 to 1.43 V with the input pair
starved. The input common mode follows the output through Rf, and the CMFB sinks could move
their gate only 0.1 V above nominal, too little to pull the outputs back. The error amplifier
load went from 20 to 128 kohm, which gives about 0.6 V of range on cmfb.

**Low open-loop gain.** A gain of 17 left the mid-band transimpedance 5% low. The L = 0.5
input pair and the 100 kohm first-stage common-mode resistors set it. The input pair is now
W/L 64/1 with 540 kohm resistors and wider loads, for about 40 dB.

**Weak CMFB loop.** 80 kohm of degeneration in the error pair left 6.7 dB of loop gain. It
is now 32 kohm.

**Servo floor.** The high-pass response flattened at -18 dB below 5 kHz because the servo's
DC loop gain was only 17 dB. Longer servo devices, 3.2 Mohm first-stage resistors and a
30 uA output stage raised it to 29 dB. f0 then fell to 16 kHz, so the servo capacitors were
cut from 6 to 4.8 pF.

**Output common-mode dip.** The class-A output stage draws a square-law common-mode current
under large swing, and the output common mode fell 78 mV at signal peaks. Doubling the CMFB
gain brought this to 30 to 40 mV. Differential linearity was not affected.

**Rf 2% low at the kit's width.** Moving Rf from W = 2 to the kit's 2.85 um with the same
number of squares gave 2.75 kohm instead of 2.80 kohm, because res_high_po's end resistance
scales with 1/W (160 ohm at W = 2, 115 ohm at 2.85). Rf, RZ and RS were sized for equal
resistance from the model instead (Rf at L = 24.87 um, which also carries the 3.9% raise for
the core's gain change, RZ at 14.76 um, RS at W = 1.41 and L = 128.8 um).

**Nets split on the hand-drawn sheets.** A drawn wire with no label gets an automatic name,
so the input pair's bulk pins labelled tail and the wire to the tail source netlisted as two
nets ("undriven node: tail"). Every drawn net that is also reached by name now carries a
label, and the new netlists were compared device by device with the old ones. The servo
MIMs drawn at rot 1 came out with their plates swapped, and are drawn at rot 3.

**Servo output sinking a mismatch offset.** On the extracted core, sample 6 of the ten
headroom samples at ss left 44.9 mV on MSOP (the servo's second-stage NMOS) at three times
idle, against at least 50 mV, where the other nine left 80 mV or more on core devices. In
that sample the servo holds a DC offset of about 9 uA at the TIA inputs, so syp sits at
0.24 V and syn at 0.55 V. The servo output common mode had been set 3 uA below the inputs
(MSSP 30 uA against MSOP 33 uA), which put syp and syn at 0.44 V at ss. MSSP and MSSN are
now 35 uA (W 28), which lifts them to 0.54 V. The same sample then leaves syp at 0.34 V, and
the ten samples leave 80.2 to 89.6 mV (`signoff sim signoff/touchrx.toml headroom --corner ss
--samples 10`). The zt, tiadc, loops, noise, startup and headroom rows still hold at tt, ss
and ff. Where the 9 uA offset of that sample comes from was not traced.

**Gain select.** g0 and g1 (gain0 and gain1 at the top level, bit 0 on g0) set the
transimpedance to 1, 2, 4 and 8 times the nominal 5.5 kohm for codes 0 to 3. Each side's
feedback is now eight identical branches, a 23.7 kohm Rf unit (2.85 by 206.4 um) beside a
1.09 pF Cf unit (23.23 um), each branch with its own 8/0.15 lvt NMOS switch at the input
end. Codes 0 to 3 turn on 8, 4, 2 and 1 branches. Every branch keeps the same pole, and a
switch's 160 ohm is the same small part of every branch, so only branch mismatch enters the
ratios. The servo keeps its injection resistors RSP and RSN. What it senses is scaled
instead: RIP and RIN are strings of eight 205 kohm units, and three switches at the servo's
input end short all but 1, 2 or 4 of them, so Rf / (RSP RIP) and with it f0 and Q stay as
they were, and the servo keeps its full current range at every code. The higher codes are
for smaller signals only. The current each TIA side carries and the conveyors' distortion
follow the TX amplitude, not Rf, so no code takes a larger TX amplitude than code 0.

The decoded gates are son2 (code below 3), son1 (below 2) and son0 (code 0), from a NAND, an
inverter and a NOR after the two inverter pairs. The switches and the logic are named MG...
so that the headroom bench leaves them out like the settle switches, because they work in
triode or at a rail. The loops, headroom and zt benches read the code from the run's
gain_code, and zt, above code 0, runs code 0 again on the same sample and prints
ratio_error_pct.

Worst figures over tt, ss and ff, TIA from its schematic and the core extracted (`signoff sim
signoff/touchrx.toml BENCH --corner C --at gain_code=0,1,2,3 -j 2` at commit 71a38d7):

| Figure | Limit | Code 0 | Code 1 | Code 2 | Code 3 |
|---|---|---|---|---|---|
| Ratio error of the least transimpedance (zt) | at most 5% | | 0.64% (ff) | 0.89% (ff) | 0.96% (ff) |
| Least transimpedance, 50 kHz to 1.65 MHz (zt) | | 4,800 ohm (ff) | 9,661 ohm (ff) | 19,368 ohm (ff) | 38,764 ohm (ff) |
| Ripple (zt) | at most 1 dB | 0.53 dB (ss) | 0.61 dB (ss) | 0.68 dB (ss) | 0.76 dB (ss) |
| Upper -3 dB frequency (zt) | at least 3 MHz | 5.29 MHz (ss) | 4.92 MHz (ss) | 4.70 MHz (ss) | 4.45 MHz (ss) |
| Differential loop phase margin (loops) | at least 45 deg | 78.4 deg (ff) | 80.8 deg (ff) | 83.1 deg (ff) | 84.2 deg (ff) |
| Common-mode loop phase margin, panel 0 and 1 (loops) | at least 45 deg | 58.3 deg (ff) | 57.8 deg (ff) | 57.4 deg (ff) | 57.0 deg (ff) |
| Servo loop phase margin (loops) | at least 45 deg | 115.7 deg (ff) | 106.8 deg (ff) | 102.5 deg (ff) | 100.5 deg (ff) |
| Input-referred noise at 1 MHz (noise) | at most 40 pA/rtHz | 20.6 (ff) | 20.1 (ff) | 20.0 (ff) | 19.9 (ff) |

At code 3 the ten ss mismatch samples of the headroom bench leave 80.2 to 89.6 mV
(`signoff sim signoff/touchrx.toml headroom --corner ss --samples 10 --at gain_code=3 -j 2`,
commit 71a38d7, extracted core), the same as at code 0, because the servo sinks the same
offset current through the same RSP and RSN.

Code 0 keeps its rows. Against the extracted figures before the change, the least
transimpedance went from 5,363 to 5,370 ohm at tt and from 4,788 to 4,800 ohm at ff, and the
bandwidth at ss from 5.19 to 5.29 MHz. The differential loop's phase margin fell from 86.3
to 81.2 degrees at tt and from 82.9 to 78.4 degrees at ff. This was not traced further, and
the likely cause is the capacitance that the sixteen switches add at inp and inn.

**A bench that wires the leaves itself.** The first `signoff run signoff/touchrx.toml -j 2`
with the gain pins (commit 6423b43) met 36 of its 37 items and gave no value for
x_stability at any corner, because the xfollow bench instantiates the four leaf cells
itself and still gave the TIA nine ports. It now holds g0 and g1 low through 1 kohm, and the
row gives -0.0048 dB at worst (ss, panel 1) against at most 1 dB (`signoff sim
signoff/touchrx.toml xfollow --corner ss -j 2` at commit 2320af2, extracted core), as before.
Every other row of that run held, the gain rows among them with the figures of the table
above, and `signoff run signoff/crossings.toml -j 2` passes at commit 2320af2.

**Sheet netlisted with status 10.** With the branch switches drawn and their decoded gates
not yet driven, xschem wrote the netlist but exited with status 10, so make stopped. It
exits 0 once every gate net has its driver.

## Core layout

**Latch-up spacing in the PMOS Z array.** Magic's full rules flagged 90 places where p-diffusion
was more than 15 um from an n-tap, because the gate tracks sat between the 25 um fingers and
the tap above them. A second tap strip now runs between each row's gate contacts and its gate
tracks, and the gate risers cross it on metal1.

**Gate-contact metal and small pads.** The generator's diffusion offset was counted twice in
the gate-contact height, which gave metal1 width and spacing errors, a metal3 trunk with a
single stub was under the minimum area, and the top-plate vias of the MIMs stood 2 um from
the plate against capm.11. The contacts now sit 0.275 um (NMOS) or 0.32 um (PMOS) above the
diffusion, every trunk is at least 0.6 um long, and the plate vias stand 2.6 um out on a
0.6 um metal3 pad.

**Estimated loads against LVS.** The sign-off's LVS refuses ideal capacitors, and CwXA and
CwXB (0.15 pF at each X) cannot be drawn. They left the schematic once the extracted core
replaced it in every channel bench. The extraction gives 162 fF of wiring and well
capacitance at each X.

**Rules from the layout review.** Every tap strip and guard ring now carries metal1 with
contacts along its whole length. Where the Z arrays' gate risers cross the strip between the
gate contacts and the gate tracks, the strap breaks around each riser and the li joins the
pieces. Each dummy poly strip of the Z arrays is tied at both ends through a poly contact and
li to the tap strip beside it. Both balance arrays have a ring of dummy units (10 by 10 per
type, 36 dummies besides the two paired with bit 0), with gate and drain on the rail. The
spine runs vss, zn, zp, vss, and in each cascode column a vss trunk runs on either side of the
zp and zn trunks over their whole length, tied to both vss spine lines. The steering switches
and sense inverters sit in the cascode and driver columns and are mirrored for A and B, with
sa and sb on tracks of their own.

**Finger pitch at minimum length.** The layout script placed every finger at L + 0.29 um.
At L = 0.15 with more than one finger the generator uses a pitch of 0.48 um, so the drain and
source stubs missed their contacts (li and mcon spacing errors). The script now uses 0.48 um
there. A single finger keeps 0.44 um.

The core now measures 301 by 330 um (99,500 um2). The steering switches added about 50 um to
the cascode columns' height, and the dummy rings 6 um to each balance array's width.

## Channel

**Off-grid margin thinnest at ss.** The lin bench at ss leaves 42.8 dB between the largest
sideband and the largest off-grid bin (47 dB at tt, 52 dB at ff). Its spectrum shows the
off-grid energy as second-order sum products between 2 and 3 MHz and at 100 kHz, about
43 dB down, which points at the difference between the NMOS and PMOS halves of the Z
mirrors acting on the class-AB current. The limit is met, so no change was made, and this is
the first margin to watch when the core is drawn.

**Trim session read the kit in another mode.** The production trim, the bias bench and the
headroom bench drive ngspice through libngspice, which read the kit without the hsa
compatibility mode that the kit's start-up file and the sign-off's decks set. The reference
then gave 11.09 uA at code 7 against 9.98 uA in a deck, so the bias search chose code 5 at
tt and reported 0.09% of error where a deck measures 9.20 uA (-8%). The session now sets the
kit's start-up settings before it loads a deck, and a unit test checks the mode. Every bias,
rejection and headroom figure before this fix came from the other mode.

**Supply pickup under mismatch.** With nominal devices the channel is symmetric and the
supply bench reads 159 to 200 dB. Over 10 mismatch samples at tt it reads 43.9 to 65.2 dB,
the same spread with the resistor shifts as with the diode shifts. The supply reaches both
electrodes through vref, which is 0.58 vdd by design, so what is left is the untrimmed A-to-B
gain mismatch acting on the vref ripple current. The row of at least 60 dB holds at every
corner with nominal devices, and the samples are reported.

**Supply rejection lost in the drawn core.** With the first drawn core the supply bench read
52.5 dB at tt, 50.8 dB at ss and 54.5 dB at ff, against at least 60 dB, while the schematic
reads 159 to 200 dB. The loss grew with frequency (80 dB at 100 kHz, 51 dB at 1.6 MHz), so
it came through wiring capacitance that differs between A and B. With every wiring capacitor
removed the extracted core read 201 dB, and with each A capacitor averaged with its B twin
166 dB. Averaging the twins one group of nets at a time showed where it came from:

- In B's driver column the balance pins have tracks of their own, between the switched gate
  nets (pgt, ngt) of one bit and the inverter nets (bb, bt) of the next. In A the pins are the
  rails, so those tracks were missing and A's switched gates, which carry pg or ng when their
  unit is on, saw the inverter outputs, at vdd for a zero bit, through 1.8 to 5.7 fF more than
  B's. The pin tracks now sit together at the column's edge.
- The two 22 um va capacitors sat at different heights over the balance arrays, so va_b's
  trunk ran 4 fF more beside a switched gate net than va_a's. They now sit side by side, each
  a mirror of the other.
- The balance arrays listed their gate tracks in name order (pgt2_a, pgt2_b, pgt3_a, ...),
  so pgt3_b lay beside pgt4_a and pgt3_a beside nothing of B's. Each row now lists its own
  conveyor's tracks first and the next row the other's, because rows come in A-B swapped
  pairs of opposite parity. The drain tracks swap the same way.
- The Z wires and the centre arrays' tracks were put in mirror order, and zn and zp share the
  spine between vss and vbn.

The supply bench on the extracted core now reads 70.5 dB at tt, 69.4 dB at ss and 72.0 dB at
ff (`signoff sim signoff/touchrx.toml supply --corner tt`, then ss and ff), and the row holds.

**Simulation time of the extracted core.** Magic's netlist has each finger as its own
device, 904 in all against 291 in the schematic, and a channel run took about three times as
long as on the schematic. tools/merge_fingers.py (`make merged`) now joins fingers that share
every terminal and size into one instance with m, carrying their drain and source areas and
perimeters, and drops dummies whose four terminals are one net. That leaves 179 devices, and
the channel's output at 1 MHz agrees with the unmerged netlist to ten digits. The first
merged run gave an untrimmed A-to-B mismatch of -4.2 to 4.8% over the 40 samples at tt and
37.8 dB of rejection after trim, because the kit draws each instance's threshold offset
with a spread of 1/sqrt(l w mult) and m does not enter it, so a merged device of eight
fingers had the spread of one. Each merged instance now also carries mult equal to its
count, which gives the spread of the mean of its fingers, and eight samples at tt came back
to -1.23 to 1.11% with a sigma of 0.90%, where the unmerged netlist gave -1.84 to 1.86%
over 40 samples. The channel
benches sign off on this netlist through the cell's extracted key, and the sign-off checks
that it matches the schematic and holds Magic's capacitance. Apart from that, every op of the
trim session went through gmin stepping from nothing. The session now solves the first op,
loads the deck again with that solution as nodesets, and checks that every node comes back
within 0.1 mV, which also shows that the mismatch draw is the same. The trim pins, their
inverters and the gates they switch are left out of the nodesets, because they swing from
rail to rail with the codes, and an op at a new code that started from the first code's logic
levels still fell back to gmin stepping. One reject run at tt under `signoff sim` went from
254 s to 51 s with the nodesets, and one trim session from 31 s to 18 s without the logic
nodes.

## Channel model

**Z copies are not one pole.** The first model gave each Z copy one pole, fitted from 10 kHz
to 5 MHz, and the fit missed the core's sweep by 0.19 dB at tt. The copies rise by about 1%
towards a peak near 12 MHz while their phase lags, 0.06 rad at 1 MHz, which one pole can't
do. Each copy now has a pole pair, fitted up to 3 MHz, where it holds to 0.01 dB and 0.07
degrees at tt, ss and ff.

**X impedance at ss.** rx + s lx fitted the X port at tt but missed it by 0.57 dB and 13
degrees at ss, where the real part climbs from 12 ohm at 10 kHz to 28 ohm at 1.6 MHz. The
port is now rx + s lx / (1 + s tx), fitted up to 3 MHz, which puts the loop's pole at 17 MHz
at ss and 32 MHz at tt.

**TIA above the band.** The TIA's response falls more slowly above 2 MHz than its one upper
pole allows, and below 20 kHz its servo leaves a floor of about 150 ohm instead of a second
zero at DC. Fitted from 30 kHz to 3 MHz, the miss reached 0.57 dB at ss near 3 MHz. The fit
now covers 30 kHz to 2 MHz, the sideband band with a little room, and misses by less than
0.01 dB at 1 MHz. The model's upper -3 dB frequency is therefore not the channel's, and the
bandwidth row stays on the transistors.

**Static transfer by DC sweep.** A DC sweep of current into X fell back to gmin stepping at
every point and took 42 s a conveyor. The core's block run now ramps the current slowly in a
transient (100 us from minus to plus three times the peak electrode current), which takes
about 7 s and agrees with the DC sweep within 0.2% at the ends of the range (tt).

**The modes in the model.** The TIA module takes the transimpedance, high-pass corner and Q
and upper pole of each gain code, fitted from the TIA block run at that code (one deck, four
AC runs), and picks them from g0 and g1. Each conveyor takes its sense pin and drops both Z
currents when it is low. The model bench compares the model with the transistors at gain
code 3 and with electrode A alone as well, each at 1 MHz on the same channel deck with
alterparam. At tt on the merged tree (`signoff sim signoff/touchrx.toml model --corner tt`,
extracted core) the model missed the transistors by 0.0076 dB at gain code 3 and 0.0024 dB
with A alone, and by 0.0005 dB at the default settings.

## Departures from the plan

The circuit follows the plan except in these places. Operating points are from the block
benches (ccii, refdc, tiadc) and the channel's headroom bench, on the schematic unless the
row says extracted.

| Plan | Built | Why |
|---|---|---|
| Output drains held 0.25 V from each rail by a level-shifted diode | dn and dp set through lvt diodes (MBDP 1/1.1, MBDN 1/3) one overdrive from the followers | The PMOS mirror's Vdsat reaches 0.19 V at three times idle (150 uA) at tt, and resistor shifts moved with the res corner (see the notes above) |
| Mirror input is a level-shifted diode of a few uA | Flipped voltage follower with a 2.5 uA follower current and a gate shift between follower drain and mirror gate, made by an lvt NMOS with its gate at vdd | Headroom at ff and at the crossings, see the notes above. Each copy carries idle plus 2.5 uA, and the P and N halves cancel at zp and zn |
| Z mirrors near gm/Id 20 | PMOS mirrors at gm/Id 11 to 13 (200/1.25) | pfet_01v8_lvt cannot reach 20 at 50 uA within 250 um2 |
| Error amplifier output near 0.72 V at ss | 0.83 V at ss, -20 C, 1.71 V | The output PMOS |Vgs| is lower than the plan assumed |
| Z mirror copies | Every copy cascoded from the input's bias | Channel-length modulation gave Z gains of 1.08 and 1.135 |
| Z poles near 50 MHz | Z+ 54.0 MHz, Z- 41.4 MHz at tt | The Z- path has the second mirror and the shift network |
| Balance range -4% to +3.75% in 0.25% steps | -3.68% to +3.67% at tt, -3.12% to +3.09% at ss, -4.17% to +4.22% at ff; steps 0.223 to 0.253% at tt (extracted) | The mirror inputs now equal their copies and the units add to them, so the units are a smaller share of the input than in the first cut, and their share follows the narrow-width effect over the corners. The range at ss still covers 4 sigma of the measured untrimmed mismatch |
| Bias trim -28% to +30% in 3.9% steps | -27.2% to +30.9%, steps 3.85 to 3.89% of the code-7 current at tt | Unit fingers of the kit's device, whose current per finger depends on nf |
| Reference current 90 uA | 32 uA at tt | The divider runs at 2.6 uA and the start-up draws nothing once started |
| Rf for 5.5 kohm with a buffer gain of 0.9 | Rf at gain code 0 is eight 23.7 kohm units at W = 2.85 um in parallel (2.98 kohm at tt), buffer gain 0.974 | The bulk-tied followers lose almost nothing, and Rf makes up the 3.6% of Z gain that the balance units take at code 16 (Z gain 0.957 at tt) |
| Core current 620 uA | 750 uA at tt (ccii bench, extracted, commit f7ad685) | The output pair idles near 61 uA instead of 50 uA, for off-grid margin at ss (see the notes above) |
| Core about 210 by 215 um | 301 by 330 um (99,500 um2) | Each terminal leaves its device on a metal2 stub to its net's metal3 trunk, and the trunk channels beside the centre arrays take about 24 um a side. The steering switches lengthen the cascode columns |
| Bias mirrors from ib at L = 1.5 | L = 1.25 at twice the width | Headroom of the follower source MPS at fs and cold |
