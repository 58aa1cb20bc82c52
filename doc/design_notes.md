# Design notes

Each entry is a failure met while building the first cut: what failed, why, and what we changed.
Figures come from transistor-level ngspice runs of block test decks, at the corner named.

## Compute cell

- **Write against a fast pull-up.** The write must flip a latch at sf and fs, where a slow access
  NMOS meets a fast PMOS pull-up. We made the pull-ups weak (w=0.15u, l=0.5u) and the access
  devices and write-driver pull-downs strong, so the access device has about 13 times the pull-up's
  W/L. All eight skewed crossings (sf and fs, 1.08 and 1.32 V, -20 and 85 C) now write and read back
  both values; the latch bench repeats them in CI.

## Phase generator

- **Reset gap short at ff.** The gap from PHI2 falling to PHI1 rising was 0.38 ns at ff, because the
  pull-up of the third delay stage was too strong at l=0.5u. At l=1.5u the gap is 0.63 ns.
- **Gaps against the delay at ss.** A gap's ss to ff ratio is about 2.07, so two 1 ns gaps in series
  cost at least 4.5 ns at ss. With 3u x 3.15u delay caps the ff gaps are 1.11 and 1.08 ns and the
  CLK-fall-to-PHI2 delay at ss is 4.92 ns.
- **Resistor delay rejected.** An rppd RC delay spread more over the corners (ratio 2.2) than the
  long-L inverters, because the resistor and the cap move the same way as the MOS.
- **Gaps short at the fast, cold, high-supply crossing.** The phase bench (bench/phases.sp, the
  generator driving the feedback network's switches) read gaps of 0.92 and 0.89 ns at ff, 1.32 V,
  -20 C, where every delay is shortest, and 2.6 and 2.4 ns at ss, 1.08 V, 85 C. The long-L delays
  simply track the MOS over the whole range (a ratio near 2.9), so there is no inversion to remove.
  The delay caps went from 3u x 3.15u to 3u x 4.2u: the gaps are now 1.11 and 1.08 ns at the fast
  crossing, and S2 opens 3.6 ns after the CLK fall at the slow one, still 1.4 ns before the
  activations fall (`signoff sim signoff/nougat_column.toml phases` at each crossing, schematic).
  PHI2 then rises 6.5 ns after the CLK fall there, after the activations fall, which is harmless
  because S2 is already open and the two charges add on the column line in either order.

## Amplifier

- **Gain short of 60 dB.** A plain NMOS mirror load gave 60.1 dB at tt and 58.6 dB at ff, because the
  kit's NMOS keeps a gds/Id of 0.5 to 0.9 per volt even at l=4u. A cascoded mirror with a local
  cascode bias gives 69 to 72 dB.
- **Reset phase margin 56 degrees.** A nulling resistor near 1/gm2 (3 kohm) left the zero too close.
  At 19 kohm the zero moves into the left half-plane, giving 74 degrees at tt and 65 at ff.
- **Mirror cascode in triode at ff.** With a 36u driver the first-stage output sat at 0.28 V. A 12u
  driver lifts it to 0.37 V at tt and 0.31 V at ff.
- **Input pair too large for the column line.** A 24u x 1u pair put 90 fF on the column line, whose
  budget for every gate, switch and wire is 150 fF. A 16u x 0.6u pair gives 33 fF and keeps the
  offset budget.

- **Slow tail and overshoot at code 1111.** Full-scale settling took 101 ns at tt and 118 ns at ff,
  with 45 and 110 mV of overshoot. Two causes showed in the waveforms. The output stage's 144u load
  sat on VBP, so the 0.6 V output step kicked VBP up by 18 mV through its gate-drain capacitance and
  cut the tail current by a quarter for about 100 ns. And the boosted first stage slewed faster than
  the class-A output stage, whose first-stage node collapsed to 0.11 V. The load now has its own
  bias line (an eight-unit VBN sink into an eight-unit PMOS diode) and 48 units of current. Settling
  is 44 ns at tt and 88 ns at ff.
- **Tail current traded for power.** A first fix raised the tail to 5 units and the output stage to
  88 units: 44 to 75 ns of settling but 202 uW at tt. With the tail back at 2.7 units (Is/Cc of
  7 V/us, as budgeted) and the load at 48 units the column draws 128 uW and still settles within
  88 ns at every corner, and the booster again does the work at code 1111.
- **Nulling resistor fault not visible.** With the stronger output stage the right-half-plane zero of
  Cc sits near 200 MHz. Without the 19 kohm resistor the phase margin is still 68 to 78 degrees at
  tt, ss and ff, so the phase-margin row can't catch a missing resistor. The planted circuit fault is
  the offset-cap polarity slip of the design review instead.

- **Boost not carried by the output stage.** Through the rising slew at code 1111 the NMOS driver
  still conducted 17 to 33 uA, and only about 40 uA of the 192 um load's current reached the roughly
  2 pF on the output, so the rising slew stopped near 21 to 26 V/us at every corner. The load went
  to 60 units at l=0.5u, which halves its drain capacitance.
- **Mirror starved at boost.** At ff the input device carried 14 to 19 uA during the slew, but 4u
  cascodes left the mirror about 60 mV of drain voltage, so it delivered 6 to 10 uA and MIRROR was
  driven from 0.2 to 0.62 V. The cascodes are now 8u.
- **Mirror lag caused the overshoot.** After the slew the mirror gate took about 5 ns to come back
  and kept sinking 6 to 8 uA from FIRST with the inputs balanced, which gave the 2.5 LSB overshoot at
  ff. Halving the mirror's gate area (2u x 3u) took ff settling from 72 to 33 ns at equal Cc.
- **Narrow driver raised the offset.** A 4u to 6u driver cuts off sooner in the rising slew, but it
  lifted FIRST to 0.52 to 0.59 V, and the l=0.6u pair's drain sensitivity then gave 1.1 to 2.2 mV of
  systematic offset at tt and 4.6 mV at ff. The driver stays at 16u and the pair went to l=1u.
- **Large nulling resistor.** 30 to 40 kohm removed the ff overshoot but overcorrected at tt and ss
  (an undershoot and a 20 to 30 ns tail, 94 and 110 ns in all). Rz stays at 19 kohm and Cc came down
  instead.
- **Slow linear tail.** The booster hands back 40 to 70 mV short of VREF, and the loop's own time
  constant then set about 75 ns at ss. Cc went from 0.39 to 0.22 pF, for a transfer-phase crossover
  of 12 to 14 MHz at 70 to 81 degrees.
- **Offset.** The pair is now 24u x 1u (24 um2), which brought the 40-sample band at tt from -3.8 to
  +4.9 mV down to -3.3 to +4.0 mV. Its gate capacitance on the column line is about 75 fF, inside the
  150 fF budget for every gate, switch and wire.

- **Rising slew capped near 30 V/us.** After the first repair the rising slew still flattened above
  code 1011 at tt and fell slightly at ff. The cascoded mirror can pull FIRST only to 0.26 to 0.30 V,
  where the 16u driver still sank 23 to 41 uA, and the 2u x 3u mirror diode sat at 0.60 to 0.67 V,
  which pushed xinn into triode so that xinp took part of the boosted tail. A 72-unit load gained
  only 3%, and a wider booster mirror made ss worse, so both were rejected. The driver went to 8u
  and the mirror to 3u x 2u (W/L 1.5), and the booster's sinks from 5.6 to 5.4 units, which also
  fixed a late, small boost at ss (falling boost ratio 2.59). Sinks at 5.2 units overshot the rising
  step error at ff (107%).

- **Offset from the first-stage mirror.** With mismatch switched off device by device (the kit's
  mm_ok=0) in `signoff sim signoff/nougat_column.toml offset --corner tt --samples 40` on the
  schematic (2026-12-22), the 3u x 2u mirror alone gave 1.5 mV sigma, the pair alone 0.47 mV, the
  cascodes 0.03 mV and every other device 0.04 mV; about 1.0 mV is systematic, with the pair's
  drains at FIRST (0.52 V) and MIRROR (0.29 V). A lower W/L gave 3.9 mV of mean + 3 sigma (3u x 4u,
  2u x 4u) but cut the rising boost ratio to 2.79 and 2.31 at tt, because MIRROR rises with the
  boosted current and pushes xinn into triode. 4.5u x 3u keeps W/L 1.5: 4.38 mV in one finger, with
  a boost ratio of 3.07 and steps of 98% at ff. In two fingers a side for a common centroid it read
  4.86 mV on the schematic and 5.57 mV on the extracted core, against 5.26 and 5.995 mV, but CI on a
  clean clone of commit 5a1a9f1 found its rising steps at 103.9% of the linear step at ff, past
  slew_monotonic's 100%. The mirror went back to 3u x 2u. The offset needs the systematic 1 mV gone
  (the pair's drains at equal voltage, a change of topology) before the mirror's share can be traded
  against the rising slew.
- **Offset at the crossings.** With 8 seeds a crossing, mean +/- 3 sigma of the offset reaches 6.3
  to 7.7 mV at all six crossings (make crossings, 2026-12-22, schematic core), against the 6 mV that
  the specification states at tt (4.9 mV with 20 seeds there). The 4.5u x 3u mirror above brought it
  to 3.2 to 4.5 mV in the same run, but was taken back for the rising steps. Mended with the hand
  floorplan's 2.5u x 2.5u mirror and 12u driver: make crossings on the extracted core (2026-12-23)
  reads 3.64 to 4.28 mV at the six crossings.

- **Larger first-stage mirror brought the overshoot back.** With the booster redesigned, the
  mirror pair went to 4.5u x 3u again for the offset, and the offset bench gave -2.25 to +4.46 mV
  (mean +/- 3 sigma, 40 seeds, tt; `signoff sim signoff/nougat_column.toml offset`, 2026-12-23),
  inside the 4.5 mV aim. But the settle bench then read an overshoot of 2.18 LSB and 75.8 ns at ff
  and code 1111 (the CI rehearsal of commit cfeb476), because the larger mirror gate lags the
  booster's current. At 3u x 2u the settle bench reads 0.62 LSB and 53.0 ns at ff (`signoff sim
  signoff/nougat_column.toml settle`, 2026-12-23), so the mirror
  went back and the offset aim stays open (5.3 mV).

- **Offset over its row on the redrawn netlists.** After the redraw the offset bench read 6.15 mV
  (extracted) and 6.22 mV (schematic) of mean + 3 sigma at tt with 40 seeds, both over the 6 mV
  row, where CI had read 5.34 and 5.73 mV before (`signoff run signoff/column_core.toml` and
  `signoff sim signoff/column_core.toml offset --schematic`, 2026-12-23). With mismatch off, both
  netlists read 1.092 mV, so the drawing adds no systematic offset: the draws changed with the
  device list, since the schematic now writes the drawn fingers, and the row had never had a margin
  (sigma 1.5 to 1.7 mV over 1.1 mV of systematic offset). The systematic part follows FIRST minus
  MIRROR (0.23 V with the 8u driver): with mismatch off it is 0.55 mV with a 16u driver and 0.79 mV
  with the pair at l=2u. On the schematic (40 seeds at tt; slew and settle at ff):

  | Mirror, driver | Offset, mean + 3 sigma | Boost ratio, ff | Overshoot, ff code 1111 |
  |---|---|---|---|
  | 3u x 2u, 8u (before) | 6.22 mV | 3.41 to 3.55 over the corners (extracted) | 0.68 LSB (extracted) |
  | 2u x 3u, 8u | 5.13 mV | 2.62 | 1.64 LSB |
  | 4.5u x 3u, 8u | 4.93 mV | 3.19 | 2.20 LSB, 76 ns |
  | 2.5u x 2.5u, 8u | 5.59 mV | 3.20 | 1.29 LSB |
  | 2.5u x 2.5u, 12u | 5.24 mV | 3.23 (3.49 tt, 3.42 ss) | 1.12 LSB, 61 ns |

  The last is the design. On the extracted core it reads -3.66 to +4.36 mV at tt and at most
  4.86 mV at ss and ff with code 1111 (`signoff run signoff/column_core.toml`, 2026-12-23). Its
  overshoot at ff and code 1111 is 1.14 LSB there, over the 1 LSB stretch row, and that step
  settles in 65 ns.

## Bias

- **Reference cascode in triode at ff.** The IREF node sat at 0.17 V with an l=2u reference of W/L 2.
  An l=4u reference of W/L 0.25 raises its Vgs.
- **PMOS reference cascode in triode.** The VCASP diode was too narrow; it is now w=1.5u.
- **Cascode levels that needed themselves.** A first plan made VCASN through cascoded copies that
  needed VCASN, a loop that would want a start-up circuit. Both cascode levels now come from plain
  copies of the IREF node.
- **Unit currents depend on drain voltage.** A VBN unit carries 1.03 uA as a diode but 1.31 uA with its
  drain at VDD/2. The booster's sinks are sized with this in mind.

## Booster

- **Legs leaked when hot.** With l=0.25u legs the settled booster current at ff, 85 C, was 18% of Is:
  the legs conduct below threshold at the sinks' 50 mV triode voltage, helped by DIBL. Legs and
  residual diodes at l=0.13u leak about six times less (the halo implants raise Vth at minimum
  length), with 0.2u leg units.
- **Narrowest legs leaked more.** 0.15u legs raised the worst mismatch sample at ff from 4.4 to 5.2%,
  because leakage per width rises at narrow width. The legs stay at 0.2u.
- **Narrow standing-current device swung with the corner.** A 0.2u device gave 21 nA at ss and 119 nA
  at ff. A stack of wide l=1u devices tracks the bias much better.
- **Boost too weak at ss.** With sinks at 0.75 of the DCS tail the residual current was a small
  difference, which channel-length modulation shrank at ss. A 5 uA tail with sinks at 0.64 of it
  fixed that.
- **Boost fades during the slew.** The added current falls once the column line is within about
  100 mV of VREF, so a booster sized for 3.5 uA held gave only 8.9 V/us. Leg gain 5 and sinks at
  0.64 give about 8.8 uA held and 3.3 uA averaged over the slew, 15 V/us at tt.
- **Cascode over the banks dropped.** An NMOS cascode over the leg banks lowered the worst leakage at
  ff but starved the legs at ss (slew 11.2 to 7.6 V/us), so it was taken out.
- **Idle current through the DCS pair's offset.** With 40 mismatch samples at ff and code 1111 the
  settled booster current reached 5.8% of Is in 3 samples: the legs leak below threshold on the side
  the DCS pair's offset favours, and the standing current (26 nA at ff) is copied into TAIL. Raising
  the sinks to 3.6 units cut the idle current but dropped the rising slew at code 1111 from 16 to
  9 V/us. A bleed of about 80 nA from VBP into the mirror node now absorbs any leg current below it,
  so leakage is never copied into TAIL. The 40 samples at ff read 0.3 to 2.0%, and the mirror gate
  idles near VDD, which costs about 1 ns of turn-on (1.3 ns at tt, 1.8 ns at ss).
- **Standing current reaches only the mirror diode.** Current fed to a residual diode is swallowed by
  that side's triode sink, so only the PMOS mirror diode is kept near threshold. Turn-on is 2.5 ns at
  ss against a 10 ns budget.

- **Leg ratios on minimum-area devices.** From the kit's mismatch data, a 0.2u x 0.13u leg unit gives
  a 0111 to 1000 step sigma near 25% (3.9 mV um for threshold, plus a length draw of about 3 mV per
  instance at l=0.13u), and 40 mismatch samples at tt measured 20 and 26% for the two banks, with the
  step reversed in 17 and 21 of them. Long legs were rejected, because at l=1u the threshold falls
  from 0.45 to 0.23 V and a unit leaks about 40 nA at ff and 85 C, and wider legs leak in proportion
  to W while matching only as 1/sqrt(W). Every leg and residual diode is now a stack of six
  minimum-length devices, which matches like a 0.16 um2 device and keeps each device's threshold.
  The same 40 samples now give 5.4 and 6.1%, with no reversal.
- **Stacks need headroom on the side nodes.** A stack of eight on the 5 uA DCS tail needed about
  0.58 V on the side node, so the held boost fell to 5.1 uA and turn-on took 7.4 ns. A stack of six
  with a 9 uA tail and sinks at 0.62 of it holds 8.4 uA at tt (6.9 ss, 9.0 ff) and turns on in 4.2 to
  5.1 ns.
- **Boost spread comes from the bias.** The code-1111 boost still spreads by 17 to 19% under
  mismatch, because the residual current is a difference of the DCS tail and the sinks. Switching
  mismatch off one group at a time put about 13% on the VBN and VBP generators, 12% on the sinks,
  6% on the tail, pair and mirror, and 7% on the legs and diodes.

- **Rising steps under mismatch.** In make mismatch (slew bench, tt, 20 seeds, schematic core,
  2026-12-22) the rising step error exceeds 100% in 13 of 20 seeds (worst 211%) and the falling one
  in 2 (worst 118%), while the boost ratio stays at 2.96 to 3.71 (17 of 20 seeds, worst 221%, with
  the 4.5u x 3u first-stage mirror that was tried for the offset). Without mismatch the rising error
  is already 86 to 92%, because the rising slew flattens at the high codes (attempts below), so a
  few percent of spread in the per-code slew reverses a step. The booster block alone showed no
  reversal in 40 samples, so the spread comes from the amplifier and the bias around it. Not mended
  yet; listed in signoff/pending.
- **Drawn booster: where the turn-on goes.** Lumped capacitors on the schematic core show (copies of
  the slew bench's tt deck cut to codes 0000 and 1111, run in ngspice on 2026-12-22, not kept) the
  cost of each wiring load: 75 fF on each side node and 120 fF on the mirror give a boost ratio of
  1.70 and a turn-on of 17 to 21 ns (the extracted core reads 1.82 in `signoff sim
  signoff/column_core.toml slew --corner tt`, and 14.6 and 22.8 ns by the present measure), the
  mirror's 120 fF alone 2.88 and 11 ns, the side nodes' alone 3.03 and 11 ns once the DCS current is
  doubled. Neither the side nodes nor the mirror alone sets the miss, so a layout that shortens only
  one of them can't meet booster_delay. The mirror's wiring spans both banks (a 184 um track under
  the bank row), because every leg's drain meets there.
- **Attempts on the drawn booster's boost ratio and steps.** Each was drawn by the layout script,
  passed DRC and LVS, and ran on the extracted core in a copy of the slew bench's tt deck cut to
  codes 0000 and 1111, and on the schematic in `signoff sim signoff/nougat_column.toml slew settle
  --corner tt` (2026-12-22, in scratch copies of the repository). Figures are rising and falling
  boost ratio, then turn-on, on the extracted core; the extracted core as it stands reads 1.82 and
  1.85, and 14.6 and 22.8 ns.
  1. DCS tail and sinks doubled (18 uA, 10.8 units), residual diodes doubled so that the held boost
     stays the same, booster mirror 6u x 0.25u: 1.73 and 2.75, 13.3 and 15.6 ns. The longer rows
     raised the side nodes' wiring from 74 and 77 to 96 and 107 fF.
  2. The same tail with sinks at 0.55 of it (9.9 units) and the diodes kept: 2.51 and 2.44, 9.9 and
     19.1 ns; on the schematic the steps reach 126% and the output overshoots by 0.13 V at code
     1111.
  3. As 2 with every leg and diode a stack of three: 3.23 and 4.13, 6.2 and 14.2 ns, so the ratio
     would be met; on the schematic the steps reach 211%. Stacks of three with the present DCS give
     2.60 and 2.68, 8.9 and 17.3 ns, and 114% on the schematic.
  None was adopted. The schematic's rising slew flattens at 40 to 46 V/us from code 0111 whatever
  the booster adds: a 90-unit output load gave 46 V/us, a 3u x 1u or 6u x 2u first-stage mirror 43 to 44,
  a short driver 40 to 42. With the device currents saved, the boost peaks 3 ns after the step (24
  uA), charges the tail and mirror nodes first, and fades once the column line is within about 100
  mV of VREF, where the weak-inversion DCS pair is balanced again; the first-stage mirror then
  carries only 14 uA into Cc. The rising curve is therefore concave, and a booster strong enough to
  give 2.9 on the extracted core steps by over twice the linear step at the low codes. Meeting both
  needs a boost that lasts through the slew (a DCS pair with a wider linear range, for one), which
  changes the booster's architecture and is reviewed before it is built.

### Booster redesign

The entries below were met while rebuilding the trigger and the static split. Unless they say
otherwise, figures come from copies of the slew bench's deck run in plain ngspice on the schematic
core at tt (scratch runs on 2026-12-23, not kept), with 25 fF on each side node and on the mirror
node and 5 fF on every inner stack node, the loads that the compact layout is to hold.

- **Side node moved on the sinks' leftover.** With the sinks in triode at balance and no cascode,
  channel-length modulation let each sink take about 7 of the 9 uA as its side node climbed to the
  0.6 V that a stack of six needs, so about 2 uA charged the node. In the booster alone at DC the
  added current reached 90% only at 200 mV of column error. A cascode on VCASN now holds each sink's
  drain near 0.1 V, so the sink keeps its share and the whole difference charges the node. With a
  15 uA DCS tail and stacks of four (about 0.5 V of swing, two thirds of the gates) the copy current
  reaches half its peak 4.9 ns after the rising step at code 1111 (it was 8.7 ns with stacks of six
  and 9 uA under the same loads).
- **Cascode too narrow when cold.** A 4u cascode on VCASN (0.48 V at ss, -20 C) could not pass the
  sink's share, so the side node idled at 0.35 V and the booster turned on within 5 mV of balance at
  ss. The cascode is now 20u wide, so it never limits the sink.
- **Switched-off legs drew charge from the mirror.** With the code switch below its leg, a leg that
  is switched off still charges its three inner nodes from the mirror node when the side node rises.
  With 5 fF on each inner node that was a 2.1 uA pulse into the tail at code 0000, which raised code
  0000's rising slew from 7.1 to 8.5 V/us and cut the boost ratio from 4.0 to 3.0. Each switch now
  sits above its leg, between the mirror node and the leg's top, and code 0000 is back at 7.1 V/us.
- **Mirror node slow at the low codes.** Parked at VDD by the bleed, the mirror gate had to fall
  about 0.35 V on leg current proportional to the code: code 0001 turned on 24 ns after the step.
  The mirror is now 6u x 0.25u with a 1.6u x 0.25u copy (about 30 fF of gates against 100 fF before)
  and a standing current of about 0.15 uA keeps its diode near threshold in place of the bleed.
  Code 0001 turns on within 10 ns under the wire loads. The standing current's copy adds 30 to 50 nA
  to the tail in both codes, so current_ratio does not see it.
- **Sinks' share moved with the corner.** Biased from VBN, the sinks' share of the DCS tail (a VBP
  copy) changed with the corner, and the dead zone of the booster alone (column error at which the
  copy current first exceeds its idle level by 0.1 uA, DC, code 1111) was 25 mV at tt, 12 mV at ss,
  45 mV at ff and 7 mV at ss, 1.32 V, -20 C. A fresh review showed that 3 sigma of the amplifier's,
  the DCS pair's and the sinks' offsets (8 to 13 mV with a 2 um2 DCS pair) would open it at ss. The
  sinks now copy a cascoded replica fed by VBP units, and the DCS pair is 8 um2. The dead zone is
  18 to 35 mV over the three corners and the four crossings of supply and temperature.
- **Replica too small.** With a one-unit replica (2u x 1u sink) one of 40 mismatch samples at ss read
  a settled booster current of 10.5% of Is (`signoff sim signoff/nougat_column.toml offset --corner
  ss --samples 40`, code 1111), because the replica's own mismatch moves both sinks' share together.
  The replica is now two units with an 8u x 2u sink (16 um2) and the sinks have l=2u too. The same
  run reads at most 1.57% at ss, 1.86% at tt and 2.32% at ff.
- **Boost into the class-A ceiling.** A copy four times too large gave a rising slew of only 23 V/us
  at code 1111, below the 30 V/us of the sized booster: past the ceiling the driver is cut off, the
  first stage collapses and the slope falls. The output load went from 60 to 66 units and the boost
  was sized so that code 1111 rises at about 31 V/us at tt, near 85% of the hand-estimated ceiling
  (66 uA over about 1.8 pF on OUT).
- **Rising steps under mismatch.** The slew bench at tt with 20 fixed seeds (`signoff sim
  signoff/nougat_column.toml slew --corner tt --samples 20`, 2026-12-23, schematic) now reverses a
  rising step in 1 of 20 seeds (106.9% of the linear step) against 13 of 20 (worst 211%) before the
  redesign; the falling steps stay under 69% and the boost ratio is 3.48 to 3.95. The rising curve
  is still concave near the ceiling, so a few percent of spread at the top codes can still reverse
  a step. On the hand floorplan's extracted core, make mismatch (2026-12-23, 20 seeds at tt) keeps
  every step under twice the linear step (worst 94.6% rising, 92.5% falling; boost ratio 3.12 to
  3.51), around a worse step of 47.0% without mismatch at tt (CI run of commit 000d899).
- **Wire loads the layout must hold.** `make slew-wired` (2026-12-23, schematic core with lumped
  kit capacitors in a copy of the booster, outside CI) gives, with 25 fF on each side node and on
  the mirror node and 5 fF on every inner stack node, a boost ratio of 3.52, 3.34 and 3.42, rising
  or falling steps of at most 45.2, 29.2 and 53.9% of the linear step, and a turn-on at the worse of
  codes 0111 and 1111 of 8.1, 9.1 and 7.7 ns at tt, ss and ff (code 0001: 9.7, 10.6 and 9.4 ns).
  With 75 fF on each side node and 120 fF on the mirror (`make slew-wired SIDE=75 MIRROR=120
  CORNERS=tt`), near the loads of the present drawing, the ratio is 3.17 and the turn-on 13.9 ns
  (code 0001: 18.6 ns), which misses booster_delay. So the rows hold only in a layout that keeps
  those nodes near 25 fF;
  the present drawing puts 90, 81 and 103 fF on them and stays in signoff/pending.
- **Step levels read on the edge kicks.** The slew measure took each step's levels from the first
  and last samples of its window, and both fall on an edge kick: the rising step's end level came
  from the falling step's kick (1.03 V against 0.89 V settled). A 0.1 ns shift of the edge moved code
  1111's falling rate by 13%. The levels are now the median over 15 to 6 ns before each edge, as the
  model's fit already took them.

## Model

- **No overshoot in a slew-then-settle model.** The first model slewed until the error fell to the
  slew rate times the loop's time constant and then decayed. At code 1111 the rising output
  overshoots its final value by about 0.1 V (2.5 LSB) at 181 ns in the slew bench at tt, because
  the first stage recovers on the idle tail after the boost, so that model could not follow it. The
  model now slews on past the handover by a fitted recovery time, and enters the two-pole loop at a
  fitted share of the slew rate (the landing), which also gives the soft landing of the falling
  step. Fitted on the schematic slew runs of the clean-clone CI run of 63b5c1e, the model's full-scale settling at
  code 1111 came within 0.7, 2.3 and 1.0% of the settle bench at tt, ss and ff.
- **Fit stuck in seconds.** The first least-squares fit took the dead and recovery times in seconds,
  so its finite-difference steps were about 15 ns and it stopped far from the answer. The fit now
  works in nanoseconds, starts from the best point of a coarse grid because the cost has local
  minima in the recovery, and finishes with a simplex search, since the cost is only piecewise
  smooth. On a synthetic step it returns the dead time, recovery and landing it was made with.
- **Boosted falling step never slewed.** A rule that a step the loop can follow does not slew was
  applied at the boosted rate too. At 58.5 V/us the loop's handover error (0.68 V at tt) exceeds the
  whole step, so the model's falling step went linear at once and its boost ratio read 2.81 against
  the transistors' 5.29. The rule now applies at the unboosted rate only.
- **Model and its Python twin apart at ff.** The SystemVerilog model lacked the landing share that
  the fit used, so at ff (71 degrees, a ringing closed loop) it settled in 63.5 ns where the fit's
  equations gave 56.9. A test now runs the model in Icarus and holds it to the Python equations
  within 1 uV.
- **Late booster read as a slow slew.** On the extracted core at ss the booster turns on 15.6 ns
  after the step, so the 30 to 70% slope (16.6 V/us) mixes the unboosted 10 V/us with the boosted
  rate. With that slope as its boosted rate the model settled in 49.4 ns against the transistors'
  58.9 ns (16%, model bench on the extracted core in a local `make test` of commit 7344b8a). The fit
  now takes the boosted rate that gives the measured slope once the unboosted part is taken out,
  and starts three simplex searches from the best grid points. That gives 1.9% there, on the same
  runs. Freeing the boosted rate in the fit matched as well (1.4%), but it moved the model's own
  slope away from the transistors'. The booster fault then read a model boost ratio of 3.01 to
  3.11 and was not caught. With the calibrated rate the faulty core reads 2.73 to 2.87 and the
  healthy one 3.32 to 3.44 (`signoff sim signoff/nougat_column.toml model`, tt, ss and ff, schematic).
- **Icarus limits.** Icarus 13 rejects a string-keyed associative array, chained string methods and
  a `case` on strings (it aborts at run time). The model reads its figures as "name index value"
  lines through an if-else chain.

- **Margin past 90 degrees.** With the nulling resistor's zero, the loop bench read 90.8 degrees in
  transfer at ss, and the fit stopped, because a loop of two poles can't give more than 90. Such a
  loop is now taken as one pole at the same crossover.
- **Fit blind to the last few mV.** The boosted steps arrive 10 to 20 mV short of their final value
  and creep in on the loop, so the crossing of the 0.25 LSB band hangs on a few mV. With each sample
  weighted by the inverse of its distance from the final value plus 0.25 LSB, the model settled
  10.1% sooner than the transistors at tt (44.6 against 49.6 ns, model bench, schematic,
  2026-12-23). Weighting by the distance plus 1/16 LSB gives 45.6 ns at tt, 62.1 against 66.4 ns at
  ss (the settle bench's figure, since that model run had stopped at the fit) and 54.2 against
  53.0 ns at ff on the same runs. A negative landing and a weight peaked at the
  band edge were tried on the same runs and did not help (45.2 ns at tt at best).

## Layout

- **Generator fingers under 0.3 um.** A 0.2 um NMOS finger with its gate contact on top gave 140 M1.d,
  140 M1.b, 280 M2.b and 280 V1.b errors in the kit's deck. Those fingers now take
  `gate_to_polycont 0.4` with Metal1 grown under each contact.
- **Unlabelled last contact.** The generator's nf=6 device labels D0 to S5 and leaves the seventh
  contact unlabelled, so the last drop landed on S5 and LVS found shorts. The script places the last
  contact one pitch past the last label.
- **conn_gates on a single finger.** The gate strap ran into the next finger (380 M2.b), so it is used
  on the stacks only.
- **Labels over vias.** A label over a via moved onto the via (VDD_TAIL), so labels sit at the track
  ends. Painting psc over nwell in batch left p-diffusion, so the n-taps paint nsc and nsd directly.
- **Magic exits 0 on a failed script.** With standard input from /dev/null a script that stops still
  exits 0, so `make layout-gds` deletes the old GDS first and checks for the new one.
- **Via pads on narrow tracks.** 0.3 um via pads on 0.2 um metal3 tracks made 36 M3.b notches. Vias
  on tracks have no pads.
- **Wire loads in the schematic.** LVS refuses the cparasitic wire-load estimates, so they left
  spice/column_core.spice once the core was drawn.
- **Booster turn-on on the extracted core.** The wiring on sidep, siden and the booster's mirror across
  the interdigitated banks (74, 77 and 119 fF) slowed the mirror gate's turn-on from 3.8 ns
  (schematic) to 17.5 ns as first drawn. Three layout attempts followed: the three nets' tracks
  beside the rows with a rail track between each pair, spare metal4 columns and a middle corridor
  for their links, and each dummy stack strapped with one drop. Together they brought it to 11.3 ns
  at tt, still over the 10 ns row. The rest comes from the span of the interdigitated banks. One
  six-device stack per leg unit would keep every inner node inside its stack and drop 40 inner-node
  tracks.
- **Finger width divided as integers.** With the sinks at 21u in 15 fingers, Tcl's `expr` divided
  two integers and drew 1 um fingers; LVS caught the sinks at W=15. The table's widths are now
  divided as reals.
- **Narrow finger under Metal1's minimum area.** The standing-current device's single 0.4u finger
  left 2 M1.d errors, so Metal1 is grown under every contact of a finger under 0.5 um (it was under
  0.3 um).
- **Unit stacks drawn one strip each.** The table lists every leg and diode unit as its own stack
  of four, so each is one diffusion strip with its own inner nodes, and LVS matches them to the
  schematic's booster_unit instances (196 devices). The banks keep their interdigitated order. The
  side nodes and the mirror node still run across both banks on the channel tracks and extract at
  90, 81 and 103 fF.
- **Extracted core too slow for the column benches.** Every finger extracts as its own device and
  the wiring adds about 1,000 capacitors, so the extracted core runs about four times slower than
  its schematic. The column and mismatch benches keep the schematic core, and the drawn core's own
  configuration runs settle, loop, slew and offset on the extracted netlist.

- **A general router on the booster's nodes.** The script that placed rows of unit fingers and
  packed every net into channel tracks drew the core in 14,924 um2 (later 19,259 um2) and left the
  most sensitive nets the longest: 89.5 and 80.5 fF on the booster's side nodes, 103.2 fF on its
  mirror node, 47.1 fF on the amplifier's tail and 48.2 fF on INN (measure.wiring on the
  netlist that signoff extract signoff/column_core.toml gives for commit 4e5ee34, extracted
  layout). layout/column_core.tcl is now a hand floorplan: bias bottom left, booster bottom
  right, amplifier across the top, each group at chosen coordinates with its routes written out. The same measure reads 20 to 23 fF on the side nodes,
  19 fF on the mirror node, 11 fF on the tail, 21 fF on INN and at most 0.2 fF on an inner stack
  node; the core is 5,556 um2.
- **Full-scale error from INN to OUT.** The extracted core read -0.19 to -0.23 LSB of full-scale
  error at every corner, against +0.04 on the schematic. The old netlist coupled INN to OUT by
  14.2 fF, a capacitor beside the 0.74 pF of Cf that raises the closed-loop gain by about 1.9%
  (0.26 LSB at full scale). The hand floorplan keeps OUT away from INN (0 fF between them) and
  reads +0.03 to +0.05 LSB on the extracted core.
- **Sink fingers too wide.** The first hand drawing put each sink in four 9.75 um fingers. On the
  extracted core the booster never turned on: code 1111 settled in 94 ns like code 0000. The
  extractor writes every finger as its own device, and the kit's model carries more current per
  micron in a wider finger (at 0.5 V on the gate and 0.1 V on the drain, 39 um of l=2u carries
  151 uA in sixteen fingers and 175 uA in four, a DC check at tt), so the sinks took more than their
  share of the DCS tail and the dead zone swallowed the booster. On the schematic, where ng sets
  the fingers, 4.88 um fingers (ng=8) cut the boost ratio at tt from 3.70 to 2.78 and slowed the
  turn-on from 5.8 to 9.9 ns. The sinks are now sixteen 2.44 um fingers a side in four strips
  (w=39.04u ng=16), near the old schematic's 2.6 um, and the tail is fifteen 4 um fingers, the bias's
  VBP unit. Every device's ng in the schematic now follows the drawing.

- **Extracted core back in the whole column.** The hand floorplan extracts 379 devices and 939
  capacitors against 454 and 743 before. The
  column bench at tt and code 1111 took 107 s on it against 73 s on the schematic core (`signoff
  sim signoff/nougat_column.toml column --corner tt --at code=15 -j 1`, the two side by side,
  2026-12-23). With the extracted core in every bench of signoff/nougat_column.toml, CI on a clean
  clone of commit 000d899 met every row and caught every fault but took 169 CPU-minutes against the
  150 of the budget, so CI keeps the schematic core in the whole column, and bench/column_extracted.toml
  gives the outside-CI column targets the extracted core.

## Benches and tools

- **DC solution at ss and code 1111.** The whole column's operating point failed at ss with code 1111,
  and outright (NaN on every node) at ss, 1.32 V, -20 C, so the benches once carried a 1 Tohm shunt
  on every node. Operating-point decks showed the cause. With the stepping's node shunts near
  300 kohm the solver found a false latched state (OUT 0.06 V, COL 0.15 V, VBN sagged to 0.28 V) in
  which the booster overfills the tail, FIRST rises, OUT falls and drags the column line down
  through S2, and the DCS pair tips further. Without the cells it still failed, and with the legs
  removed it converged. A single minimum-length leg closes that loop as soon as its side node lifts,
  while the stacks of six need about 0.6 V there, so the fold is gone. Every bench now converges by
  dynamic gmin stepping with no shunt and no transient fallback. A `.ic` on the booster's mirror
  fixed the old legs but broke the last gmin step with the stacks, so it was dropped.
- **Booster turn-on misread at ff.** The activation edge kicks the booster's mirror node for about
  0.3 ns by more than half of its real swing, so the turn-on delay read 0.23 ns at ff. The measure
  takes the last half-swing crossing before the peak.
- **Inner nets of the extracted core.** The settle deck probed the mirror gate as
  v(xdut.xcore.xbooster.mirror), which the extracted run rejects ("no such vector"), in .meas and
  .control lines alike. Its flat name works there but not on the schematic. The turn-on is now read
  as the booster copy's current at the core's own VDD_BOOST pin in the slew bench, which works on
  both.
- **Slew bench shortened.** The extracted core ran the 16-code slew bench in about 14 minutes. The
  reset phase went from 300 to 150 ns and each step's hold from 600 to 300 ns, with the same figures
  at tt on the schematic (boost ratio 3.437 both ways, step error 85.70 and 85.76%).
- **ngspice names.** A parameter called `limit` stops ngspice with "Cannot compute substitute",
  because `limit` is a built-in function. The benches use `limit_time` and `reset_time`.
- **Measures.** `meas find v(a,b)` is not accepted, and `meas param` can't read a `.param`. The
  benches measure each node on its own and take times from the waveforms.
- **wrdata file names.** A control-loop variable in a file name needs braces (`slew_{$value}.txt`).
- **Venv stamp.** The Makefile first marked the venv as built by touching `.venv/bin/python`, a
  link, so it touched the interpreter behind it. A stamp file `.venv/installed` marks it now.
- **Booster turn-on misread by a large edge kick.** The transfer edge kicks the booster's pin
  current by up to 12 uA for under a nanosecond, at the step's own sample. The measure took its
  reference at that sample and its peak from the raw current, so it read 0.1 ns where the booster
  turned on after 13 ns, and 32.5 ns where the half point lay at 22.8 ns. The reference is now the
  median over the 20 ns before the step, and the peak the highest level held for 2 ns.
- **Block slew bench against the whole column.** The slew bench drives the sixteen cell caps from
  one source and the phases from PWL sources, so it never sees the AND drivers' return current
  through VSS. `make slew-column` (2026-12-23, tt, schematic) steps the whole column down and up
  within one transfer phase from the written cells and the phase generator. Its rates at codes
  0000, 0001 and 1111 are within 0.5% of the block bench's (rising 8.40, 9.95 and 31.24 V/us
  against 8.43, 9.99 and 31.25; falling 8.38, 9.95 and 33.91 against 8.40, 9.96 and 33.97), so the
  block bench stays in CI. These
  figures are from the booster as it stood at 02:20 that day, before the replica sinks went in.
- **CPU time of the redesigned booster.** The CI rehearsal of commit cfeb476 took 269 CPU-minutes
  (user plus system) against about 149 before, with other runs on the machine beside it: every leg
  unit is now its own stack, so the booster has about 165 devices in the schematic against 70. The
  offset deck ran 2 us with a 1 ns step for a DC figure; at 1 us with a 5 ns step six seeds gave the
  same offsets and booster currents to the last printed digit at a third of the CPU time. The column
  bench with its step capped at 1 ns instead of 0.5 ns gave the same count error (0.04782 LSB) and
  power (176.92 uW) at tt and code 1111 in 16% less CPU time, so the column, mismatch and idle
  benches take the 1 ns cap; the settle and slew benches keep 0.5 ns.
- **Column and mismatch benches at a tighter cost.** The column bench at reltol 1e-4 and a 1 ns step
  cap took 330 s at tt and code 1111 and 737 s at ss and code 0000 (schematic, 2026-12-23). At
  reltol 1e-3 and a 5 ns cap every count of the same runs landed within 0.005 LSB and the power
  within 0.06 uW, in 72 and 228 s; a mismatch sample went from about 50 to 17 s. The column bench
  takes the looser setting. The mismatch bench took it too, but in the CI run of commit 8d9380d 4 of
  its 48 schematic samples stopped with "Timestep too small" on the series supply node at 1e-3, so
  it is back at 1e-4 and 1 ns. The settle, slew, loop and offset benches, which read the rows on
  edges and millivolts, keep theirs.
- **Crossings table.** It looked for runs one folder too high, asked the settle bench for the
  turn-on figure that moved to the slew bench, and make crossings stopped at the first missed row.
  Every crossing now runs, the table lists the rows missed, and the target fails after writing it.
