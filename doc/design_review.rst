Design review of the touchrx plan
=================================

The plan was reviewed before design work by reviewers who had no part in it and were given
only the specification and the plan. They worked concrete cases through it by hand and
reported only faults they could show. A second reading of the plan and the specification
added case S1. Each fault below has been folded into the plan, and none eases a limit.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - A super source follower sends about two thirds of the X current through its shunt
       device, so Zt falls from 5.5 to about 1.8 kohm. Two DC-coupled error amplifiers on one
       node with 3 mV of offset difference move the 50 uA idle current to 25 or 85 uA.
     - serious
     - One error amplifier per conveyor drives both output gates together through the
       translinear level shift. The output devices carry the whole X current.
     - ``zt`` and ``zx`` rows; ``ccii`` bench (current gain Z over X at 1 MHz, idle current of
       each output pair)
   * - R2
     - At ss and -20 C a pfet_01v8 mirror diode needs 1.25 to 1.34 V, and with lvt devices and
       a mirror diode in series with each output device the conveyor still needs 1.84 to 1.87 V.
     - serious
     - lvt devices in every stack, loop devices in weak inversion, output drains into
       low-voltage mirror inputs held about 0.25 V from the rail, vref at 0.58 vdd.
     - ``headroom`` bench: least Vds - Vdsat over the signal path at 1, 1.7 and 3 times idle,
       at least 50 mV, every corner
   * - R3
     - A pfet_01v8_lvt follower from vcm of 0.60 V leaves 0.12 V across its current source at
       the positive peak, so one side compresses at ss.
     - serious
     - vcm at 0.30 vdd, pfet_01v8_lvt followers near W/L 160/1 with bulk tied to source.
     - ``lin`` rows (offgrid_spur, sideband_linearity) at every corner; ``headroom`` bench
       includes the buffer source at the peak
   * - R4
     - The kit's mismatch is a threshold shift, so the trimmed balance drifts with gm/Id over
       temperature. With sigma(A-B) of 2% the worst of 40 samples lands near 38.7 dB at ss.
     - serious
     - Z mirrors sized for sigma(A-B) of 0.8% or less, drift budgeted as 0.2 of the untrimmed
       error, balance range -4% to +3.75% in 0.25% steps.
     - ``reject`` bench, 40 samples at every corner, prints each sample's untrimmed gain
       mismatch (``mismatch_pct``) and ``untrimmed_db``
   * - R5
     - A search on the sign alone can stop a whole step from the null, and nulling the part in
       phase with the source leaves q tan 42 degrees.
     - serious
     - The residual is projected on the measured one-electrode response, then codes c-1 to c+2
       are measured and the smallest residual magnitude is kept.
     - ``tests/test_trim_search.py`` (crossing from either side, 42 degree rotation, unequal
       neighbours in both orders, garbled input); ``reject`` bench
   * - R6
     - Driving both electrodes alike on a tester takes two networks, and a 1% capacitor
       mismatch is trimmed into the part.
     - serious
     - Electrode A alone and electrode B alone are measured through one network and added.
       The rejection row itself still drives both alike.
     - ``tests/test_trim_search.py::test_balance_ignores_a_second_network``
   * - R7
     - Bias steps of 5% of the untrimmed current and a one-sided search leave a reference 26%
       high at -5.5%.
     - serious
     - Range -28% to +30% in steps of 3.9% of nominal, and the nearer of the two codes beside
       the crossing is kept.
     - ``bias`` bench at every corner; ``refdc`` bench (range and steps);
       ``tests/test_trim_search.py`` bias cases
   * - R8
     - Scaling the mirror input gives a gain of 1/(1+x), so the balance steps are unequal and
       the range is lopsided.
     - minor
     - Fingers sized for equal gain steps over a symmetric range.
     - ``balance`` bench sweeps all 32 codes at tt and prints the largest and smallest step
   * - R9
     - A 20 ohm Zx mismatch over the 3.75 kohm electrode leaves about 0.5% in quadrature.
     - minor
     - Rejection budgeted as a vector with 0.45% of quadrature, Zx mismatch held to 15 ohm.
     - ``zx`` bench prints both conveyors' Zx (``zx_a_ohm``, ``zx_b_ohm``); ``reject`` bench
   * - R10
     - With the envelope phase free some phases reach 79 uA of electrode current.
     - minor
     - Bench TX sources fix the envelope as sin(2 pi 50 kHz t).
     - ``benches/include/panel.spice``; ``lin`` and ``frame`` benches
   * - S1
     - With the output NMOS bulk in the substrate, its source at X (about 1 V) adds roughly
       0.15 V of threshold at ss, -20 C and 1.71 V, so its driving source runs out of room and
       the idle current collapses. A schematic with bulks tied to sources hides this until
       the core is drawn without isolated wells. The ccii bench with the bulks of MNO and MNF
       moved to vss gives an idle current of 15.8 uA instead of 44.0 uA at ss, and Zx rises
       from 95 to 288 ohm (26.4 against 49.4 uA at tt).
     - serious
     - The loop NMOS devices (output MNO and follower MNF of each conveyor) are specified in
       deep n-well with bulk tied to source, and the schematic carries the estimated well
       capacitance at X. The drawn core must keep those wells and their spacing.
     - ``ccii`` and ``headroom`` benches at ss; LVS of the drawn core, where MNO and MNF sit
       in deep n-well; the planted fault ``tests/faults/layout_mno_no_dnwell.patch``, which
       LVS catches as X shorted to vss

Review of the first cut
-----------------------

The first cut of the whole channel (every block as transistors, schematic, tt, ss and ff)
was reviewed by reading its netlists and benches and by short simulations outside CI. The
fixes below are in the design, and none eases a limit. The runs named in the last column
are ``signoff run signoff/touchrx.toml`` (locked corners, extracted core) and
``signoff run signoff/crossings.toml`` (seven crossings, extracted core) unless another run
is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - V1
     - At ff, 1 V AC on vdd with bal_trim4 held at a fixed level gives 9.4 mV of
       differential output (40.5 dB), because a balance pass device has the raw pin on its
       gate and its leakage follows vdd minus the pin, in B only.
     - serious
     - Every trim and enable bit (bal_trim in the core, en and bias_trim in ref, settle in
       tia) enters through two inverters on the channel's own supplies. No switch gate sees a
       pin.
     - ``supply`` bench: row ``supply_rejection`` (at least 60 dB at every corner, pins held
       at fixed levels) and ``supply_rejection_mismatch`` (10 samples at tt, reported)
   * - V2
     - The Z-mirror inputs (MPMI 19.25 um fingers, MNMI 16.36 um) cannot share a unit with
       their copies in a common-centroid array.
     - serious
     - Every Z-mirror device is W 200 (PMOS) or 170 (NMOS) in nf = 8. The 3.6% of gain that
       the balance units now take at code 16 is made up by Rf (+3.9%).
     - ``balance``, ``zt`` and ``reject`` benches on the extracted core; LVS of the drawn core
   * - V3
     - The vbn, vbp and gate shifts are I R drops with a trimmed I. XMNCFA has -7.5 mV of
       Vds - Vdsat at three times idle at ff, 85 C, 1.89 V with res high, XMPZMB 40 mV at ss,
       -20 C, 1.71 V with res low, XMPSA 34 mV at fs, -20 C, 1.71 V.
     - serious
     - lvt diodes set vbn and vbp, lvt NMOS devices with the gate at vdd make the gate
       shifts, and the PMOS mirrors from ib run at twice the width and L = 1.25.
     - ``headroom`` rows at the locked corners, 10 samples at ss, and the seven crossings
   * - V4
     - Rf and RZ are res_high_po at W = 2 um and RS at 1 um, which the kit neither models
       nor draws; Cf, the servo capacitors and the reference's filters exceed the 30 um MIM
       generator.
     - serious
     - Rf and RZ at 2.85 um and RS at 1.41 um, sized for equal resistance; every MIM over
       30 um is an array of units (Cf 6 of 26.85 um, servo 4 of 24.42 and 21.42 um,
       reference filters 8 of 24.92 um).
     - ``zt`` rows at every corner and crossing; ``tiadc`` bench
   * - V5
     - The NMOS half of each balance transmission gate (MSPN, 10 devices) never conducts.
     - minor
     - Removed.
     - ``balance`` bench at every corner (steps and range); LVS of the drawn core
   * - V6
     - The balance units (0.5/1.8 PMOS) are unlike the main devices, and the step spreads
       from 0.21% at ss to 0.27% at ff.
     - moderate
     - The units are drawn in their own 8 by 8 common-centroid arrays with dummies, A and B
       in a checkerboard, in the main devices' orientation.
     - ``balance`` rows ``balance_step_max`` and ``balance_step_min`` at every corner on the
       extracted core
   * - V7
     - core, ref and tia were generated grids of about 1,400 symbols, so the generator and not
       the schematic was the source.
     - serious for upkeep
     - The generator and its rebuilt checks are gone. The sheets are drawn by hand with
       titled groups, instance arrays for repeated units and the reason for each size.
     - LVS of the drawn core against xschem/core.sch (``signoff run signoff/core.toml``)
   * - V8
     - The loops bench ran its base case and panel = 1 as the same circuit.
     - minor
     - The base case measures the loops that the panel does not bear on (differential,
       servo, mirror inputs); the panel runs measure the common-mode and X loops.
     - ``loops`` bench; ``tests/test_loops.py``
   * - V9
     - The X loop, the mirror-input follower loops and the servo loop were shown stable only
       in a review run.
     - moderate
     - The loops bench breaks each of them with a Tian probe. Core devices are found by
       their nets, so the same cuts work on the extracted core.
     - rows ``x_loop_stability`` (panel none and full), ``mirror_loop_stability`` and
       ``servo_stability``, at least 45 degrees at every corner and crossing
   * - V10
     - During design the TIA's common-mode loop had a second stable state (outputs at 1.34
       to 1.43 V).
     - moderate
     - None needed beyond the first cut's CMFB range; the state is now checked.
     - ``startup`` rows ``startup_common_mode`` (TIA output common mode within 30 mV of vcm)
       and ``startup_x`` (each X within 10 mV of vref), after a 1 us and a 100 us ramp and
       after en

Review of the core layout plan
------------------------------

The new sections of the plan (trim pins, device sizes, core layout) were read against the
landed netlist, with the Z-mirror units drawn by Magic's generator and 24 mismatch samples
of the balance sweep.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - L1
     - Four two-finger units of 20 um fingers give 160 um against W 200, which LVS refuses;
       25 um fingers in four-row arrays do not fit the core's height.
     - serious
     - Each Z-mirror device is nf = 8 in the schematic and four two-finger units in the
       layout, in two rows of 20 units per type with an end dummy each side, A and B
       alternating and the second row reversed.
     - LVS of the drawn core (``signoff run signoff/core.toml``); ``reject`` on the extracted
       core, 40 samples at every corner
   * - L2
     - Inner units of an abutted array are 22 to 27 um from a tap, against 15 um.
     - minor
     - Tap strips between rows, and a second strip between each PMOS row's gate contacts and
       its gate tracks.
     - DRC of the drawn core (KLayout deck and Magic's full rules)
   * - L3
     - Bit 0 is one unit and cannot be centro-symmetric in an 8 by 8 array.
     - minor
     - Each bit-0 unit is paired with its conveyor's dummy.
     - ``balance`` bench on the extracted core at every corner
   * - L4
     - Over 24 samples at tt the largest balance step reaches 0.384%, whose half exceeds the
       0.15% quantization budget, and the vector sum falls to about 42.7 dB.
     - minor
     - None needed for the 40 dB row; the stretch row shows it.
     - ``reject`` rows ``rejection`` and ``rejection_stretch``, 40 samples at every corner on
       the extracted core

Review of the landed channel
----------------------------

The channel as landed, with every locked row met on the extracted core, was reviewed by
reading its netlists, benches and extraction and by short runs outside CI: fresh mismatch
seeds on the lin bench at ss, operating points at code 7 and at the trimmed code, the
reference released from a forced dead state, and the core's GDS read with KLayout.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - D1
     - The off-grid row at ss held only on CI's five seeds: 11 fresh samples gave 40.09 to
       43.16 dB (mean 41.4, sigma 1.0), from the P-to-N gain difference of the Z copies
       through the class-AB split, at bias code 7.
     - serious
     - The follower sources MPS and MNS went from 7.5 to 9.4 uA, which raises the output
       pair's idle current by about a fifth (power 2.08 to 2.32 mW at tt). The largest
       off-grid bin was the copies' second harmonic at 2.4 MHz: the copies through the NMOS
       mirror lag those through the PMOS mirror by 3.6 degrees and are 3.3% larger, and a
       larger idle current divides what that difference leaves. P-to-N symmetry and
       degeneration of the Z mirrors were not tried.
     - ``lin`` at ss over 10 fixed-seed samples at the trimmed code: rows
       ``offgrid_spur_mismatch`` (every sample at least 40 dB) and ``offgrid_spur_3sigma``
       (mean less three sigma at least 40 dB). Before the change 41.0 dB and after it 44.3 dB
       (fixed seeds) and 44.9 dB (``--seed 11``), extracted core
   * - D2
     - Every channel bench but reject, bias and headroom ran at bias code 7, which gives
       ibias_mon of 7.73 uA at ss and 13.33 uA at ff, a part that never ships.
     - moderate
     - Every channel deck includes benches/include/bias.spice, whose control block runs
       the production search at 27 C and 1.8 V and puts the deck back at its corner at the
       chosen code. The loops and model benches run it in a deck of their own; the trim
       benches (bias, reject, headroom) already did.
     - Every channel bench prints ``bias_code``. Over tt, ss and ff, each nominal and
       with three samples, the decks picked the code of ``python3 -m trim bias`` in 12 of 12
       runs
   * - D3
     - With its latch set and its core off at full supply, the reference stayed dead (0.2 nA
       at tt for 99 us); only toggling en restarted it.
     - moderate
     - The latch is gone. A device with its gate on vss always pulls the kick's gate
       up by 1 to 1.9 uA and the running core pulls it down, so the kick fires whenever the
       core is low and en is high.
     - ``startup`` row ``startup_rearm``: the old latched dead state forced by .ic at
       full supply and released, ibias_mon within 2% in at most 20 us at every corner
   * - L5
     - The core is 297.8 by 280.6 um against about 45,000 um2 planned, and every port is a
       label on an inner trunk, so no macro can reach it.
     - serious for the macro
     - Left for the drawing of the macro, which compacts the core and brings each port to
       the edge that faces its neighbour. The steering switches have since made the core
       301 by 330 um.
     - Macro DRC and LVS, not built yet (signoff/pending)
   * - L6
     - Guard rings and tap strips were on li with one or two contacts, about 11 kohm from
       vss at the far side of a front-end ring.
     - moderate
     - Every tap strip and guard ring carries a metal1 strap with contacts along it,
       broken only around the Z arrays' gate risers.
     - DRC of the drawn core (``signoff run signoff/core.toml``)
   * - L7
     - The balance arrays had no edge dummies, and 6 of the 16 bit-4 units sat on the edge.
     - moderate
     - A ring of dummy units makes each 8 by 8 balance array 10 by 10.
     - ``balance`` rows ``balance_step_max`` and ``balance_step_min`` at every corner on the extracted core
   * - L8
     - Eight strips of dummy poly in the Z arrays floated, each about 12.4 fF to the
       cascode-source nets of both conveyors.
     - minor
     - The Z arrays' dummy poly is tied to its tap.
     - LVS and extraction of the drawn core
   * - L9
     - zp coupled 34.6 fF to vbn and zn 15.0 fF, because the spine order was vss, zn, zp,
       vbn.
     - minor
     - Two vss lines on the spine and vss shield trunks beside zp and zn in the cascode
       channels.
     - Extraction; ``supply`` row ``supply_rejection`` on the extracted core at every
       corner

Review of the plan for modes and margins
----------------------------------------

The sense and gain modes, the linearity and bias budgets and the re-armed start-up were
read against the landed netlists by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - M1
     - At twice the TX amplitude each TIA side carries 126 uA peak, against about 90 uA that
       the output stage can source, and the off-grid mean at ss falls by about 6 dB.
     - serious
     - No gain code claims a wider current range. The codes set 1, 2, 4 and 8 times
       5.5 kohm for the output range only, and the datasheet lists which settings fit.
     - ``zt`` rows ``gain_ratio``, ``gain_flatness`` and ``gain_bandwidth``, ``loops``
       and ``noise`` rows at gain codes 1 to 3, every corner; ``lin`` at the nominal
       amplitude
   * - M2
     - With sense_b at 0 the subtraction no longer cancels vref's ripple: 64 mV per volt
       of supply at 1 MHz through the electrode is -20 dB of supply rejection.
     - serious
     - vref has a second section of 5.6 Mohm into 29 pF, bypassed by a PMOS while a
       start-up timer runs. vref carries 1.05 mV per volt of supply at 1 MHz at tt (54 mV
       before). That is not enough: X itself carries 12 to 17 mV per volt from the error
       amplifier's balance and the follower source, and the row reads 24.2 dB at tt. Three
       attempts are in doc/design_notes.md, and the row is pending.
     - ``supply`` row ``supply_rejection_sense`` at sense_code 1, every corner (pending)
   * - M3
     - Switching the Z copies' cascode gates lifts vbp by about 0.25 V for about 1 us and
       leaves a 0.3 V step at the highest gain.
     - moderate
     - Steering switches at the cascode drains, each off copy to its rail, so every copy
       keeps conducting and no bias node moves.
     - ``modechange`` rows ``mode_change_x`` (X within 10 mV of vref) and
       ``mode_change_settle`` (outputs within 1% in at most 70 us, settle low), and
       ``isolation`` (at least 40 dB), every corner
   * - M4
     - The bias trim was claimed to have no range left at ss.
     - wrong
     - None: the search runs at 27 C, where the nominal ss part needs code 11, and keeps the
       end code when no crossing exists.
     - ``bias`` bench; the bias code that every channel bench prints
   * - M5
     - The run-time budget was out of date: about 190 to 210 CPU-minutes with the modes and
       the macro.
     - minor
     - Measured instead: the whole of ``.ci/run`` took 1,401 s on 8 cores with the modes,
       10 lin samples at ss and the bias search in every bench, within the 30 minutes, so
       the crossings stay in CI. The macro is not drawn yet.
     - CI wall time in the README
