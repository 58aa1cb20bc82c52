# nougat-column

nougat-column is the read-out of one compute-in-memory column for an inference accelerator on IHP
SG13G2. Sixteen compute cells each hold a weight bit in a 6T latch and AND it with an activation
bit. The AND output drives the top plate of a unit MIM capacitor whose bottom plate sits on a shared
column line. A two-stage Miller charge amplifier holds the column line at VREF = 0.35 V and moves
the column charge onto a feedback capacitor of 30 units, so the output steps by one LSB = VDD/30 for
each cell whose weight and activation are both 1:

    OUT = VREF + (n - 2.5) * VDD/30        (0.25 V for n = 0 to 0.89 V for n = 16 at 1.2 V)

A slew booster, after the programmable slew-rate amplifier of Shin and Yoon ("Design of a CMOS
Programmable Slew Rate Operational Amplifier with a Switched Parallel Current Subtraction Circuit",
section II), adds first-stage tail current only while the amplifier slews. A dynamic-current-source
pair on the amplifier's inputs stays balanced for small signals; on a large step its residual
current drives two banks of 1:2:4:8 legs gated by the 4-bit code, summed into one PMOS mirror that
feeds the tail. Code 0000 is the low-power 1 MS/s mode and code 1111 the 2.5 MS/s mode. The supply
range is 1.08 to 1.32 V and the temperature range -20 to 85 C.

The amplifier's static tail is 2.7 uA into Cc = 0.30 pF, a static slew near 8 V/us and a loop
crossover near 10 MHz, and its class-A output stage carries 66 uA. In the booster, a 15 uA DCS
tail feeds the pair on COL and VREF. Each side of the pair runs into a cascoded sink that can take
0.6 of the tail and sits in triode at balance, so the side nodes idle near 0.08 V. The sinks copy a
cascoded replica of the tail's own VBP units, which keeps their share, and so the dead zone, nearly
the same over process, supply and temperature: the booster adds nothing within 18 to 35 mV of
balance. On a step the winning side's sink keeps its share and the other 6 uA lift the side node
by about 0.5 V, onto a residual diode of three units and its bank of legs. Every unit is its own
series stack of four minimum-length devices (spice/booster.spice, `booster_unit`), and each code
switch sits above its leg, so a leg that is switched off draws nothing from the mirror. The legs
sum into a short-channel PMOS mirror, held near threshold by a 0.15 uA standing current, whose
copy adds up to about 9 uA to the tail at code 1111. Settled, the booster adds only the standing
current's copy, 30 to 50 nA (1 to 2% of the static tail), in both codes.

```
  D, WL0..15, X0..15
        |
 +------+-------------------+  top plates   +----------------+
 | 16 x compute_cell        |--- Cu -- COL--| S1 (PHI1E)-VREF|
 | 6T latch, write driver,  |               | S2 (PHI1) -+   | feedback_network
 | AND                      |  Coff -- COL  | Cf = 30 Cu-+   | Coff = 2.5 Cu on PHI2
 +--------------------------+               +------------+---+
                                      COL --(-)          |
 CLK -- phase_generator -- PHI1E,      VREF --(+) amplifier --+-- OUT -- 100 ohm -- 1 pF
        PHI1, PHI2 and complements      tail --+  (PMOS pair, Miller, class A)
                                               |
        CODE[3:0] -- booster ------------------+  (DCS pair on COL/VREF, two 1:2:4:8 banks)
        IREF ------ bias -- VBP, VBN to amplifier and booster
```

## Results

The schematic figures come from transistor-level ngspice runs with every block as its schematic,
made by `signoff run signoff/nougat_column.toml` (a clean clone of commit f77035a through `.ci/run`
on 2026-12-22, which gave the same transistor figures as the run of b68e0b3 before it). The extracted figures come from `signoff run signoff/column_core.toml` in the same
run, which simulates the drawn and extracted column_core inside the schematic column. Corners: tt
(1.2 V, 27 C), ss (1.08 V, -20 C, slow passives) and ff (1.32 V, 85 C, fast passives), both codes
where the row asks. The CI corners carry no mismatch; the offset and booster-idle rows draw 40 fixed
mismatch seeds and the count_error_mismatch row 8 seeds a code at every corner.

| Row | Limit | Schematic, worst | Extracted core, worst |
|---|---|---|---|
| Written MAC pattern decoded wrong, typical and every corner | 0 | 0 periods, 0 latches | |
| Worst count error, counts 0 to 16 | 0.5 LSB | 0.077 LSB (ff, code 1111) | |
| Input offset, mean +/- 3 sigma, 40 seeds, tt | +/-6 mV | -3.27 to +5.26 mV | -3.73 to +6.00 mV (met by 5 uV) |
| Full-scale settling to 0.25 LSB, code 0000 | 400 ns | 69.6 ns (ss) | 68.2 ns (ss) |
| Full-scale settling to 0.25 LSB, code 1111 | 150 ns (100 stretch) | 56.2 ns (ff) | 67.6 ns (ff) |
| Settled supply current, code 1111 over 0000 | 1.10 | 1.00003 (ff) | |
| Phase margin, booster idle, reset and transfer | 55 deg | 71.1 deg (ff) | 63.7 deg (ff) |
| Average power, code 1111 at 2.5 MS/s, tt | 300 uW | 155 uW | |
| Slew steps over the 16 codes (stretch) | 30% | 86 to 92%, missed | 132 to 135%, missed |
| Model against transistors, full-scale settling at code 1111 | 10% | 2.14% (ss) | |

Project rows, from the same run (schematic unless marked):

| Row | Limit | Worst |
|---|---|---|
| Settled booster current over Is, 40 seeds, ff | 5% | 0.15% |
| Full-scale output error, count 16, every corner and code | 0.5 LSB | 0.047 LSB (0.052 extracted) |
| Count error with mismatch, 8 seeds a code at tt, ss and ff | 0.5 LSB | 0.17 LSB (ss, code 0000) |
| Settling at ss and 85 C, code 0000 and 1111 | 400 / 150 ns | 76.7 / 61.4 ns |
| Settling at ss, 1.32 V, -20 C, code 1111 | 150 ns | 55.7 ns |
| Slew steps, every step positive and under twice the linear step | 100% | 92% (ff); 135% extracted, missed |
| Slew at code 1111 over code 0000, worse direction | at least 2.9 | 3.32 (ff); 1.75 extracted (ss), missed |
| Booster turn-on, added current at half its peak | 10 ns | 7.2 ns (ss); 22.8 ns extracted (tt), missed |
| Phase gaps PHI1E to PHI1 and PHI1 to PHI2 | at least 1 ns | 1.32 and 1.30 ns (ff) |
| S2 open after the CLK fall (activations fall at 5 ns) | 4 ns | 3.25 ns (ss) |
| Latch writes and AND read-backs at sf and fs, 1.08 and 1.32 V, -20 and 85 C | 0 | 0 |
| The model's slew at code 1111 over code 0000, worse direction | at least 2.9 | 3.32 (ff) |

The booster lifts the rising slew from 11.0 V/us at code 0000 to 37.8 V/us at code 1111 at tt on
the schematic (9.8 to 33.1 at ss, 12.5 to 41.5 at ff; `signoff sim signoff/nougat_column.toml slew`
at each corner on 2026-12-22, before the bench's steps were shortened), and every step between neighbouring codes is
positive in both directions at every corner. The steps are not even, so the stretch row on them
(30%) is missed at 86 to 92%: the low codes step more than the high ones, where the boost fades as
the column line nears VREF. On the extracted core the booster adds only about half of its
schematic current and reaches half of it 14.6 ns after the rising step and 22.8 ns after the
falling one at tt (the waveforms of `signoff sim signoff/column_core.toml slew --corner tt`,
2026-12-22, read by the present turn-on measure; 22.8 ns also in the CI run above), so
boost_ratio, slew_monotonic and booster_delay are missed there. These three rows and everything
else still open are listed, with their reasons, in `signoff/pending`.

The real-number model (model/nougat_column.sv, in Icarus) moves the output through a dead time, a
slew at the unboosted rate until the booster is on, a slew at the code's rate that runs past the
linear handover by a recovery time, and the two-pole closed loop of the phase's crossover and phase
margin. Its figures are fitted from the slew, loop and offset benches of one corner (model/fit.py).
The model bench of the CI run above fits it at each corner on the schematic column and compares its
full-scale settling at code 1111 with the transistors': 55.7 against 55.2 ns at tt, 52.9 against
54.1 at ss and 56.9 against 56.2 at ff (0.89, 2.14 and 1.25%). Its own boost ratio is 3.32 to 3.44,
and with the booster fault planted it falls to 2.73 to 2.87, so that fault is caught through the
model too (`signoff sim signoff/nougat_column.toml model` on a patched copy, 2026-12-22). On the
extracted core, `make model-fit` runs the same bench (bench/model_fit.toml, outside CI because the extracted
settle run is long) and gave 0.62, 1.91 and 0.66% at tt, ss and ff (2026-12-22). `make model-run` with the tt parameters
fitted on the extracted core (doc/model_run.md, 2026-12-22) settles every count within 68 ns at
every code, and its 100,000-period random-MAC records at 0000 and 1111 give an error of +0.030 LSB
mean, 0.015 LSB sigma and 0.093 LSB worst at both codes, because every period settles well inside
its phase. The datasheet (doc/datasheet.md, `make datasheet`) holds the tables and plots of the CI
run above and of the model run.

`make mismatch` (2026-12-22, schematic core, 20 fixed seeds a code; doc/mismatch_results.md) gives a
worst count error of 0.23 LSB (ss) against 0.5 and no wrong count at any corner, an offset of 0.72
+/- 4.16 mV (mean +/- 3 sigma) at tt, and in the slew bench at tt a boost ratio of 2.96 to 3.71; the
rising step error exceeds 100% in 13 of the 20 seeds (worst 211%), so the rising slew is not
monotonic under mismatch. `make crossings` (2026-12-22, schematic core; doc/crossings.md) settles
within 82 ns at both codes, keeps a phase margin of at least 70 degrees and the PHI1E-to-PHI1 and
PHI1-to-PHI2 gaps at least 1.08 ns at all six crossings, but the offset's mean +/- 3 sigma of 8
seeds reaches 6.3 to 7.7 mV there. Both misses are in `signoff/pending`.

The layout (doc/column_core_layout.png, drawn by `make layout` and pictured by layout/picture.py)
is 213 x 72 um. It holds a common-centroid input pair with dummies, both booster leg banks
interdigitated from six-device unit stacks with dummies at the ends, matched mirror pairs side by
side, Cc and Rz, and substrate and well taps. DRC is clean in the kit's KLayout deck and LVS matches
108 devices and 12 ports.

## Getting started

```
make test                # pytest, then signoff run on every configuration in signoff/
make sim-typ CODE=0000   # whole column at the typical corner, one row per period
```

The project needs the machine's ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with
the packages of `requirements.txt` (installed into `.venv` by `.ci/run`; scipy fits the model and
matplotlib draws the datasheet's plots), Icarus Verilog 13 for the model, and the sign-off command
`signoff`. `signoff` judges every row of the specification on the project's benches. Only a last
line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item is listed in
`signoff/pending`, which is the one list of what is not met or not built yet.

## Make targets

| Target | What it does | State |
|---|---|---|
| `make sim-typ CODE=0000` | column bench at tt: the written MAC pattern, with count, output and error in LSB for every period | built |
| `make corners CODE=1111` | the same at tt, ss and ff | built |
| `make mismatch` | mismatch bench (counts 0, 8 and 16) at tt, ss and ff, offset bench at tt and slew bench at tt, 20 fixed seeds a code, summary in doc/mismatch_results.md; `JOBS=4` sets the cores that signoff sim takes (all by default) | built, run on 2026-12-22 |
| `make crossings` | settle and loop at both codes, idle, phases and the offset bench (8 seeds) at the six crossings, summary and rows missed in doc/crossings.md; fails when a row is missed; `JOBS` as above | built, run on 2026-12-22 |
| `make layout` | Magic script for the drawn column_core, then DRC, LVS and extraction through signoff | built |
| `make test` | pytest, every configuration through `signoff run` side by side, then signoff/pending | built |
| `make stimulus` | regenerates the column and mismatch stimulus from measure/pattern.py | built |
| `make model-fit CORNER=tt` | slew, loop and noise benches and 8 offset seeds on the extracted core at one corner (bench/model_fit.toml), then the model's fit into model/parameters_CORNER.json; also runs the model bench on the extracted core and prints its agreement; `JOBS` as above | built, run at tt, ss and ff on 2026-12-22; the tt file is committed |
| `make model-run CORNER=tt` | the model in Icarus with model/parameters_CORNER.json: every count at every code, 100,000 random-MAC periods at 0000 and 1111, summary in doc/model_run.md with doc/model_histogram.png, records in build/model/run/ | built, run on 2026-12-22 |
| `make datasheet` | doc/datasheet.md and its plots (doc/datasheet_*.png) from the last `signoff run` of both configurations under build/signoff and the model run; `DATASHEET_SOURCE` names where those runs were made; stops when an input is missing | built, run on 2026-12-22 on the CI run of f77035a |

A CODE that is not four binary digits stops make before anything runs. The column has no control
logic (the code is a static pin bus), so there is no RTL and no OpenROAD flow.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit per block: compute_cell, phase_generator, feedback_network, bias, amplifier, booster, column_core, nougat_column |
| layout/ | column_core.tcl, the one Magic script that draws the core, and picture.py, which draws the layout's picture |
| bench/ | plain ngspice decks (column, settle, idle, loop, offset, slew, phases, mismatch, noise), their shared sources, crossings.toml for make crossings and model_fit.toml for make model-fit |
| measure/ | the Python measurements that turn what a deck prints into figures, the latch crossing bench, the summaries of make mismatch and make crossings, and the datasheet's generator |
| model/ | the real-number model (nougat_column.sv) and its testbench, the fit (fit.py, equations.py), the Icarus runner of make model-run (run.py), the model bench (bench.py) and the fitted parameters at tt |
| signoff/ | the sign-off configurations (nougat_column of kind models, column_core of kind analog), the locked limits and the pending list |
| tests/ | pytest tests of the measurements; tests/cases/ holds the inputs the project writes, tests/faults/ the planted faults |
| doc/ | design notes, the design review table, CI time, mismatch results, the layout's picture, the model run, and the datasheet with its plots (generated by make datasheet) |

The column_core ports VDD_TAIL and VDD_BOOST feed only the amplifier's tail source and the booster's
copy, so the offset and slew benches read those two currents at a pin on the extracted core too.
The column ties both to VDD.
