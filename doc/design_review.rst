Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the plan,
and again later from the plan alone. Each entry below is a failing case that held, the fix now in
the circuit or the benches, and the test or run that covers it. Runs named ``signoff run`` are the
whole sign-off of ``signoff/nougat_column.toml`` on the transistor-level schematic; their figures
are in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Booster turn-on: a 1 uA DCS tail needs leg gain 10 to 25, and the leg and mirror gates then
       take 40 ns or more to move, so code 1111 settles in about 170 ns at ss.
     - serious
     - DCS tail 5 uA in both codes, leg gain 5 with minimum-length legs. The standing current on the
       mirror diode was replaced by an 80 nA dead zone (finding 5), since turn-on stays under 2 ns.
     - settle bench prints ``booster_delay_ns`` (a few ns at every corner); row settle_1111, signoff run.
   * - 2
     - Offset-cap polarity: an inverter from PHI2 lowers the Coff top plate at transfer, so count 0
       reads 0.45 V and count 16 needs 1.09 V.
     - serious
     - Coff driven by two inverters from PHI2, rising at the start of transfer.
     - column bench, count 0 at 0.25 V; rows count_error and function_corners, signoff run.
   * - 3
     - Offset gain: with S1 and S2 opened together the output offset is about twice Vos.
     - serious
     - S1 on PHI1E, which falls 1.5 ns (tt) before PHI1; the loop absorbs S1's charge.
     - phase generator block runs (gaps at tt, ss, ff); row offset, signoff run; make mismatch.
   * - 4
     - Transfer-phase loop bench: the column line floats in .ac, so the amplifier rails.
     - serious
     - Bench-only 100 Mohm from OUT to COL in transfer; the loop measurement fails the run when the
       column line is more than 10 mV from VREF.
     - loop bench prints ``column_offset_transfer_mv``; row phase_margin, signoff run; tests/test_loop.py.
   * - 5
     - Stuck-on booster: legs left on add 5.5 uA, current_ratio still passes, margin drops to 40
       degrees.
     - serious
     - The offset and idle benches print the settled booster current over Is; a project row bounds
       it at 5% over 40 mismatch samples at ff. A bleed into the mirror node keeps leg leakage below
       80 nA from being copied into the tail.
     - rows booster_idle and current_ratio, signoff run.
   * - 6
     - Signed count error hides a -0.7 LSB miss behind +0.04 or fails an under-settled column.
     - moderate
     - The column measurement prints the largest magnitude and the signed minimum and maximum.
     - tests/test_column.py (both signs, both orders); row count_error.
   * - 7
     - Undetected write failure: a latch written once from its power-up state may already hold the
       target.
     - moderate
     - The column bench writes the complement first, probes every latch after each write, counts
       every weight in an all-activation period and toggles the zero cell's activation.
     - column bench (``latch_errors``); latch bench at sf and fs (row latch_skew_writes).
   * - 8
     - Idle slew against bandwidth: 4.5 V/us with 9.5 MHz needs gm/Id of 26.5 /V.
     - serious
     - Is/Cc of 7.2 V/us (2.8 uA into 0.39 pF); the booster adds the rest at code 1111.
     - loop bench crossover; row settle_1111, signoff run.
   * - 9
     - Single-pole settling budget: at 60 degrees the loop overshoots the 0.25 LSB band.
     - serious
     - Phase margin aimed at 70 degrees or more in transfer; settling checked at ss with the cap
       corner.
     - rows phase_margin and settle_1111 at ss, signoff run.
   * - 10
     - CI time: counted properly the rows need about 196 CPU-minutes.
     - serious
     - One column bench serves four rows; the slew, loop and offset benches run on the core and
       feedback network; settle's transfer phase is twice the limit; every bench has ``minutes``.
     - CI time recorded in doc/ci_time.md.
   * - 11
     - One leg bank for two residual diodes shorts their drains, or never boosts a falling step.
     - moderate
     - One 1:2:4:8 bank on each residual diode, summed into one PMOS mirror.
     - slew bench steps both ways and prints ``fall_boost_ratio``; stretch row slew_steps.
   * - 12
     - Offset never enters the count error in CI, whose corners have no mismatch.
     - moderate
     - make mismatch runs counts 0, 8 and 16 with 20 fixed seeds a code; the README says the CI rows
       have no mismatch.
     - make mismatch, doc/mismatch_results.md.
   * - 13
     - Settling never checked at ss and 85 C, where the input pair's gm is lowest.
     - serious
     - Project rows for settle_0000 and settle_1111 at ss, 1.08 V, 85 C with wcs capacitors.
     - rows settle_0000_slow_hot and settle_1111_slow_hot, signoff run.
   * - 14
     - No skewed-corner write test: a slow access NMOS against a fast PMOS pull-up is never run.
     - serious
     - Weak long-L pull-ups against strong access devices; a bench writes and reads back both values
       at sf and fs, 1.08 and 1.32 V, -20 and 85 C.
     - row latch_skew_writes, signoff run.

Review of the first cut
-----------------------

The first-cut schematic was reviewed device by device, with its settle, slew and loop waveforms
viewed at tt, ss and ff and its benches run at five crossings. The findings and their repairs are
below. Figures are from ``signoff sim signoff/nougat_column.toml`` runs of the named bench on the
transistor-level schematic unless they say extracted, which means ``signoff sim
signoff/column_core.toml`` with the drawn core extracted inside the schematic column.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The output stage does not carry the boosted slew: through the rising slew at code 1111 the
       NMOS driver still sinks 17 to 33 uA, so the rising curves of codes 1011 to 1111 coincide near
       21 to 26 V/us.
     - serious
     - The cascoded mirror can pull FIRST only to about 0.26 V, where a 16u driver still conducts, and
       a 2u x 3u mirror diode pushed the input device into triode. The driver is now 8u (nearly off at
       that floor), the mirror 3u x 2u, the load 60 units at l=0.5u. Rising slew at code 0000 and
       1111: 11.0 and 37.8 V/us at tt, 9.8 and 33.1 at ss, 12.5 and 41.5 at ff, climbing at every
       code. Power 155 uW at tt (column bench, code 1111), over the 150 uW goal and inside the
       300 uW limit.
     - rows slew_monotonic and boost_ratio (schematic; the extracted core misses both, finding L2);
       power.
   * - R2
     - Slew recovery and a slow linear loop set the code-1111 time: 2.5 LSB of overshoot at ff and a
       20 ns loop time constant, 88 ns against 44 ns at tt.
     - serious
     - The mirror gate lagged the booster's current and kept pulling FIRST down after the slew, so
       its gate area was halved. Cc went from 0.39 to 0.22 pF (crossover 12 to 14 MHz at 71 to 82
       degrees). settle_1111 is 54 to 56 ns at tt, ss and ff on the schematic and 59 to 68 ns on the
       extracted core.
     - rows settle_1111, settle_1111_fast (stretch), phase_margin.
   * - R3
     - The slew figure took 20 to 80% of the whole step, whose first 8 ns after the offset-cap kick are
       the same at every code.
     - serious
     - The slope is taken between 30 and 70% of the step, from the last crossing of 30% before the
       first crossing of 70%, in both directions; step_error_pct is the worse direction.
     - tests/test_slew.py (kicked steps both ways, a kick crossing 30% twice, garbled and missing
       input, worse direction in both orders).
   * - R4
     - Nothing gates the booster: a dead booster passes every gating row.
     - serious
     - Project rows slew_monotonic (at most 100%), boost_ratio (at least 2.9) and booster_delay (at
       most 10 ns, read at the booster's own supply pin) at every corner. The planted fault ties the
       INP-side weight-8 leg switch's gate to VSS in the schematic and the layout script alike.
     - fault tests/faults/booster_leg_switch.patch on boost_ratio in signoff/nougat_column.toml. The
       patch changes the layout script too, so LVS still matches, but the row runs the schematic,
       because the extracted core misses boost_ratio already (finding L2).
   * - R5
     - The leg ratios rest on minimum-area devices: the 0111 to 1000 step has a sigma near 25%.
     - moderate
     - Every leg and residual diode is a stack of six minimum-length devices, with a 9 uA DCS tail and
       sinks at 0.60 of it. 40 mismatch samples of the booster and bias at tt give a step sigma of 5.4
       and 6.1% for the two banks, with no reversal (20 and 26% before). The code-1111 boost still
       spreads 17 to 19%, mostly from the bias generators and sinks.
     - make mismatch (slew bench, 20 seeds at tt); doc/design_notes.md.
   * - R6
     - The column decks needed ``.option rshunt=1e12``, and at ss, 1.32 V, -20 C, code 1111 the
       operating point failed with NaN nodes.
     - serious
     - Under gmin stepping the booster, tail, output and column line closed a positive loop into a
       false latched state, which a single minimum-length leg tips into as soon as its side node
       lifts. The stacked legs need about 0.6 V there, so the fold is gone. No bench carries a shunt,
       and every run converges by dynamic gmin stepping.
     - project row settle_1111_slow_cold_high at ss, 1.32 V, -20 C.
   * - R7
     - The phase generator had no bench, and its gaps were 0.90 ns at ff and -20 C.
     - moderate
     - bench/phases.sp drives the feedback network's switches. The delay caps grew from 3u x 3.15u to
       3u x 4.2u: the gaps are 1.08 ns at ff, 1.32 V, -20 C, and S2 opens 3.6 ns after the CLK fall at
       ss, 1.08 V, 85 C.
     - rows phase_gap_early, phase_gap_transfer, phase_gap_reset, phase_s2_before_activations;
       tests/test_phases.py; make crossings.
   * - R8
     - doc/ci_time.md said a deck was run by hand, and the README said the rising slew climbs with
       every code when ss said otherwise.
     - minor
     - Both rewritten from what was run and measured.
     - doc/ci_time.md, README.
   * - L1
     - With the core drawn, the column and mismatch benches on the extracted core (every finger its
       own device, about 1,000 wiring capacitors) run about four times slower than on the schematic,
       so the whole column's rows would take over an hour in CI.
     - serious
     - The whole column's rows stay on the schematic core in signoff/nougat_column.toml. The rows the
       specification states on the drawn core (settling, phase margin, slew, booster turn-on, offset)
       run the extracted core in signoff/column_core.toml. Listed in signoff/pending.
     - signoff run signoff/column_core.toml.
   * - L2
     - The drawn booster does not boost as its schematic does. In the slew bench on the extracted core
       the boost ratio is 1.61 to 2.08 against 3.32 to 3.44 on the schematic, the steps reach 133 to
       135% of the linear step, and the added current reaches half its peak 14.6 ns after the rising
       step and 22.8 ns after the falling one at tt (4.9 and 6.9 ns on the schematic; the first
       reading, 30 to 34 ns, took the edge kick as its reference).
     - serious
     - Open. The side nodes and the booster's mirror carry 74 to 119 fF of wiring across the
       interdigitated banks, and 40 inner-node tracks of the shared stacks run beside them. One
       six-device stack per leg unit, kept whole, would remove those tracks. Lumped-capacitor runs
       show that the side nodes' and the mirror's wiring each alone cost the rows. Three booster
       attempts (more DCS current, sinks at 0.55, stacks of three) reached a ratio of 3.23 on the
       extracted core only where the schematic's rising steps grew to 211%: the rising slew
       flattens at 40 to 46 V/us because the boost fades as the column line nears VREF. None was
       adopted; a boost that lasts through the slew is an architecture change, to be reviewed
       before it is built (doc/design_notes.md, Booster). Listed in signoff/pending.
     - rows boost_ratio, slew_monotonic and booster_delay in signoff/column_core.toml.


Review of the booster redesign
------------------------------

The drawn core was reviewed with its extracted netlist's node capacitances and the slew waveforms
with the booster's copy current at tt. The findings R9 to R14 below changed the booster's trigger
and the static split, so the changed plan (blocks, currents, node swings and budgets on one page)
went to one fresh reviewer who had only the specification and that page. Its findings are A1 to
A4. Figures named "schematic" come from ``signoff run signoff/nougat_column.toml`` in the CI run of
commit cbd7b7c (2026-12-23) unless a run is named; "extracted" figures come from ``signoff sim
signoff/column_core.toml slew settle`` on the same design that day; "wire-loaded" figures come from
``make slew-wired`` that day, which runs the slew bench on a copy of the booster with 25 fF on each
side node and the mirror node and 5 fF on every inner stack node.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - The trigger node moved on the sinks' leftover: at the 0.6 V that a stack of six needs, each
       triode sink took about 7 of the 9 uA DCS tail, so about 2 uA charged 30 fF (schematic) or 75 fF
       (drawn): 6.5 to 7.2 ns and 21.7 to 22.8 ns of turn-on, and the added current reached 90% only
       near 200 mV of column error.
     - serious
     - Sinks cascoded on VCASN, so each keeps its 0.6 share while the side node rises and the whole
       difference (6 uA of a 15 uA tail) charges it; leg and diode units are stacks of four (0.5 V of
       swing). Turn-on at the worse of 0111 and 1111: 5.6 to 5.9 ns (schematic), 7.7 to 9.1 ns
       (wire-loaded), 17.5 to 19.4 ns on the present drawing (extracted, listed in
       signoff/pending). The 5 ns aim is met on neither; the side node's 25 fF of wiring costs
       about 2 ns.
     - row booster_delay at tt, ss and ff; ``make slew-wired``.
   * - R10
     - Turn-on grew as the code fell (17.4 ns at 0001 on the schematic, 0001 adding nothing when
       drawn), and a boost under 0.1 uA made the slew measure exit, losing every figure.
     - serious
     - Short-channel mirror (about 30 fF of gates) held near threshold by a 0.15 uA standing current
       in place of the bleed; its copy adds 30 to 50 nA to the tail in both codes. The measure times
       every code in both directions, prints ``booster_on_CODE_DIRECTION = 0`` for a code that never
       turns on, and the row takes the worse of 0111 and 1111; code 0001 is printed without a bound:
       6.1 to 6.4 ns (schematic), 9.4 to 10.6 ns (wire-loaded).
     - tests/test_slew.py (per-code delays, a code with no boost, worse of two in both orders);
       row booster_delay.
   * - R11
     - The static split pinned code 1111 at the class-A ceiling: Is/Cc of 12.3 V/us left a ratio of
       2.9 needing 85 to 90% of the 33 to 47 V/us ceiling, the top codes bent, and code 1111 settled
       no sooner than code 0000 on the extracted core.
     - serious
     - Cc 0.22 to 0.30 pF (static slew 7.4 to 9.6 V/us over the corners), output load 60 to 66
       units, boost ratio 3.55 to 3.70 (schematic), 3.34 to 3.52 (wire-loaded). Code 1111 rises
       at 31.2 V/us at tt, near 80 to 85% of the hand-estimated 36 V/us ceiling, so the 80% aim
       is not clearly met and the rising steps stay concave (28 to 57% against the 30% stretch
       row). Code 1111 settles 33 to 48% sooner than code 0000 at every corner (schematic), power
       177 uW at tt, over the 170 uW aim by the DCS tail, the replica and the six load units.
     - rows boost_ratio, slew_monotonic, settle_0000, settle_1111, power.
   * - R12
     - Slew-recovery overshoot: code 1111's rising step at tt reached 1.000 V against 0.892 V final
       (2.7 LSB), because the output stage ran at its ceiling and the first stage collapsed.
     - serious
     - With the boost held under the ceiling the first stage no longer collapses. The settle bench
       prints ``overshoot_lsb``: at most 0.62 LSB on the schematic over both codes and every corner
       (ff, code 1111). A larger
       first-stage mirror (4.5u x 3u, tried for the offset) brought 2.2 LSB back at ff and was taken
       back. On the present drawing code 1111 overshoots 1.11 LSB at ff (extracted), because the
       boost arrives late.
     - tests/test_settle.py; settle bench, every corner.
   * - R13
     - The schematic runs carried no wire loads, so the schematic's 7 ns turn-on became 22 ns when
       drawn; the weight-8 leg was six 8-finger devices sharing inner nets, which a per-unit layout
       can't match in LVS.
     - serious
     - Every leg and diode unit is its own booster_unit stack in spice/booster.spice and in the
       layout script's table; ``make slew-wired`` runs the wire-loaded copy (figures above, and
       with 75 fF on the side nodes and 120 fF on the mirror at tt in doc/design_notes.md).
     - ``make slew-wired``; LVS in signoff/column_core.toml.
   * - R14
     - The slew bench steps the cell caps from one PWL source and the phases from PWL sources, so
       the booster rows never see the AND drivers' return current through VSS.
     - moderate
     - CPU time keeps the block bench in CI. ``make slew-column`` runs the whole column (cells
       written, phase generator clocked, activations stepped down and up within one transfer phase)
       at codes 0000, 0001 and 1111 at tt against the block bench: the rates differ by 0.04 to 0.49%
       (a run on the booster before its replica sinks went in).
     - ``make slew-column`` (recorded in doc/design_notes.md).
   * - A1
     - The booster could stay on at balance at ss: its dead zone there was 8 to 12 mV, under 3 sigma
       of the amplifier's, the DCS pair's and the sinks' offsets (8 to 13 mV with a 2 um2 pair), and
       the idle-current row runs only at ff, where the dead zone is widest.
     - serious
     - Sinks copy a cascoded replica of the DCS tail's VBP units (16 um2 replica sink, l=2u sinks),
       DCS pair 8 um2. Dead zone 18 to 35 mV at tt, ss, ff and the four supply and temperature
       crossings. Offset bench with 40 seeds at tt, ss and ff: settled booster current at most 1.86,
       1.57 and 2.32% of Is (with the larger first-stage mirror that was later taken back; the
       booster was the final one).
     - row booster_idle (ff); the ss and tt runs are recorded in doc/design_notes.md.
   * - A2
     - A behavioural two-pole model put code 1111's overshoot at 1.3 to 1.7 LSB, from the second pole
       against the boosted slew.
     - moderate
     - Not seen in the transistors: overshoot_lsb is at most 0.62 LSB on the schematic (ff, code 1111). No change.
     - settle bench ``overshoot_lsb``.
   * - A3
     - The reset phase runs at a feedback factor of 1 with the column's capacitance on OUT, so its
       margin scaled from the plan's 70 degrees would be about 52 degrees.
     - moderate
     - The loop bench measures both phases; the reset phase reads 85.9 degrees or more at every
       corner, and transfer 79.9 or more (schematic, 2026-12-23). No change.
     - row phase_margin (worse of reset and transfer).
   * - A4
     - The ceiling was quoted at the nominal load current; at ss and the top of the output range
       the load gives about 60 uA, about 30 V/us, only 10% above the boosted 27 V/us.
     - minor
     - Accepted and stated: code 1111's rising slew sits near 80 to 90% of the ceiling, the cause of
       the concave rising steps (R11).
     - rows slew_monotonic and boost_ratio at ss.


Review of the hand floorplan
----------------------------

The drawn core was reviewed from its extracted netlist (node capacitances read by ``make wiring``)
and the extracted core's settle, slew and offset runs. Figures named "extracted" come from
``signoff run signoff/column_core.toml`` and ``signoff run signoff/nougat_column.toml`` in the CI
run of commit 000d899 (2026-12-23), which both ran the drawn and extracted core inside the schematic
column; "schematic" figures come from ``signoff sim ... --schematic`` runs of the same day,
named in doc/design_notes.md.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - The layout script was a general router: it placed rows of unit fingers and packed every net
       into channel tracks, so the most sensitive nets ran longest. Its netlist carried 89.5 and
       80.5 fF on the booster's side nodes, 103.2 fF on its mirror node, 47.1 fF on the amplifier's
       tail and 48.2 fF on INN; the booster turned on 17.5 to 19.4 ns after the step and the boost
       ratio fell to 2.72 at ss (extracted).
     - serious
     - A hand floorplan: bias bottom left, booster bottom right, amplifier across the top, each
       group at chosen coordinates and each route written out, 5,556 um2. Wiring 20.2 to 23.1 fF
       on the side nodes, 18.9 fF on the mirror node, 11.3 fF on the tail, 20.8 fF on INN and at
       most 0.2 fF on an inner stack node. Turn-on 8.6 to 9.0 ns, boost ratio 3.17 to 3.37
       (extracted).
     - ``make wiring`` (tests/test_wiring.py); rows booster_delay and boost_ratio on the extracted
       core in both configurations.
   * - R16
     - The extracted core's full-scale error was -0.19 to -0.23 LSB at every corner against +0.04
       on the schematic: the old netlist coupled INN to OUT by 14.2 fF, beside the 0.74 pF of Cf,
       about 1.9% of extra closed-loop gain.
     - moderate
     - OUT stays away from INN in the floorplan (no capacitance between them in the netlist);
       +0.022 to +0.033 LSB (extracted).
     - row full_scale_error.
   * - R17
     - The first hand drawing put each sink in four 9.75 um fingers. Each finger extracts as its own
       device, and a wider finger carries more current per micron at the same gate voltage, so the
       sinks took more than their share of the DCS tail and the booster never turned on (code
       1111 settled in 94 ns, as code 0000). LVS compares total widths, so it passed.
     - serious
     - Sixteen 2.44 um fingers a sink in four strips, the DCS tail in fifteen 4 um fingers as the
       bias's VBP unit, and every ng in the schematic as drawn, so that the schematic runs the same
       finger widths.
     - rows boost_ratio and booster_delay on the extracted core.
   * - R18
     - The offset row had no margin: with the schematic writing the drawn fingers, the draws
       changed and the offset read 6.22 mV (schematic) and 6.15 mV (extracted) of mean + 3 sigma
       at tt against 6 mV, over 1.1 mV of systematic offset that the drawing does not change.
     - serious
     - First-stage mirror at W/L 1 (2.5u x 2.5u) and a 12u driver, which brings FIRST nearer
       MIRROR: -3.66 to +4.36 mV at tt, and at most 4.86 mV at ss and ff with every leg switch
       closed (extracted). At the six crossings, 3.64 to 4.28 mV of mean +/- 3 sigma with 8 seeds
       (make crossings, extracted, 2026-12-23). The overshoot at ff and code 1111 rose to 1.14 LSB,
       over its 1 LSB stretch row, with that step settled in 65 ns.
     - rows offset and offset_corners (signoff/column_core.toml), offset (signoff/nougat_column.toml);
       make crossings (doc/crossings.md).
   * - R19
     - The whole column's rows ran the schematic core, because the old extracted core ran about four
       times slower than its schematic.
     - moderate
     - The hand floorplan extracts 379 devices and 939 capacitors (454 and 743 before); the column
       bench at tt and code 1111 takes 107 s on it against 73 s on the schematic. With the extracted
       core in every bench of the whole column, CI on a clean clone of commit 000d899 met every row
       and caught every planted fault, but took 169 CPU-minutes against 150, so CI keeps the
       schematic core in the whole column and the outside-CI column targets run the extracted core
       (bench/column_extracted.toml). Listed in signoff/pending (column_extracted).
     - the CI run of commit 000d899 (doc/ci_time.md); rows of signoff/column_core.toml in CI.
