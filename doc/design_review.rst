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
