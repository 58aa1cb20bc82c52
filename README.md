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
made by `signoff run signoff/nougat_column.toml` in a clean clone of commit cbd7b7c through
`.ci/run` (2026-12-23). The extracted figures come from `signoff run signoff/column_core.toml` in
the same run, which simulates the drawn and extracted column_core inside the schematic column.
Corners: tt (1.2 V, 27 C), ss (1.08 V, -20 C, slow passives) and ff (1.32 V, 85 C, fast passives),
both codes where the row asks. The CI corners carry no mismatch; the offset and booster-idle rows
draw 40 fixed mismatch seeds and the count_error_mismatch row 8 seeds a code at every corner.

| Row | Limit | Schematic, worst | Extracted core, worst |
|---|---|---|---|
| Written MAC pattern decoded wrong, typical and every corner | 0 | 0 periods, 0 latches | |
| Worst count error, counts 0 to 16 | 0.5 LSB | 0.081 LSB (ff, code 0000) | |
| Input offset, mean +/- 3 sigma, 40 seeds, tt | +/-6 mV | -3.18 to +5.34 mV | -3.91 to +5.73 mV |
| Full-scale settling to 0.25 LSB, code 0000 | 400 ns | 99.6 ns (ss) | 101.3 ns (ss) |
| Full-scale settling to 0.25 LSB, code 1111 | 150 ns (100 stretch) | 66.4 ns (ss) | 73.8 ns (ff) |
| Settled supply current, code 1111 over 0000 | 1.10 | 1.00003 (ff) | |
| Phase margin, booster idle, reset and transfer | 55 deg | 79.9 deg (ff) | 74.7 deg (ff) |
| Average power, code 1111 at 2.5 MS/s, tt | 300 uW | 177 uW | |
| Slew steps over the 16 codes (stretch) | 30% | 28 to 57%, missed at tt and ff | 70 to 90%, missed |
| Model against transistors, full-scale settling at code 1111 | 10% | 8.2% (tt) | |

Project rows, from the same run (schematic unless marked):

| Row | Limit | Worst |
|---|---|---|
| Settled booster current over Is, 40 seeds, ff | 5% | 2.32% |
| Full-scale output error, count 16, every corner and code | 0.5 LSB | 0.052 LSB; -0.227 LSB extracted |
| Count error with mismatch, 8 seeds a code at tt, ss and ff | 0.5 LSB | 0.17 LSB |
| Settling at ss and 85 C, code 0000 and 1111 | 400 / 150 ns | 110.7 / 74.2 ns |
| Settling at ss, 1.32 V, -20 C, code 1111 | 150 ns | 64.9 ns |
| Slew steps, every step positive and under twice the linear step | 100% | 57% (ff); 90% extracted |
| Slew at code 1111 over code 0000, worse direction | at least 2.9 | 3.55 (ss); 2.72 extracted (ss), missed |
| Booster turn-on, worse of codes 0111 and 1111 | 10 ns | 5.9 ns (ss); 19.4 ns extracted (ss), missed |
| Phase gaps PHI1E to PHI1 and PHI1 to PHI2 | at least 1 ns | 1.32 and 1.30 ns (ff) |
| S2 open after the CLK fall (activations fall at 5 ns) | 4 ns | 3.25 ns (ss) |
| Latch writes and AND read-backs at sf and fs, 1.08 and 1.32 V, -20 and 85 C | 0 | 0 |
| The model's slew at code 1111 over code 0000, worse direction | at least 2.9 | 3.41 (ss) |

The slew code now buys what it is for. Full-scale settling at both codes, from the same run:

| Corner | Code 0000 | Code 1111 | Code 1111 sooner by | Overshoot at 1111 | Extracted 0000 / 1111 |
|---|---|---|---|---|---|
| tt | 95.8 ns | 49.6 ns | 48% | 0.00 LSB | 95.8 / 47.3 ns |
| ss | 99.6 ns | 66.4 ns | 33% | 0.00 LSB | 101.3 / 58.9 ns |
| ff | 90.9 ns | 53.0 ns | 42% | 0.62 LSB | 89.4 / 73.8 ns (1.11 LSB) |
| ss, 85 C | 110.7 ns | 74.2 ns | 33% | 0.00 LSB | |

The booster lifts the rising slew from 8.4 V/us at code 0000 to 31.2 V/us at code 1111 at tt on
the schematic (7.4 to 26.2 at ss, 9.6 to 34.3 at ff), and the falling slew from 8.4 to 34.9 V/us
(7.4 to 28.3 and 9.3 to 38.8). Every step between neighbouring codes is positive in both
directions at every corner. The rising curve is concave at the top codes, where code 1111 runs near
85% of the output stage's ceiling (66 uA over about 1.8 pF, a hand estimate), so the stretch row
on the steps is met at ss (28%) and missed at tt and ff (46 and 57%). The added current reaches half
its peak 4.9 to 5.9 ns after the cells' step at codes 0111 and 1111, and 6.1 to 6.4 ns at code 0001.
`make slew-wired` (2026-12-23) puts 25 fF of wiring on each side node and on the mirror node and
5 fF on every inner stack node, the loads a compact layout can hold, and keeps every booster row
(ratio 3.34 to 3.52, steps at most 54%, turn-on 7.7 to 9.1 ns). The present drawing puts 81 to
103 fF on those three nodes, so on the extracted core the booster turns on after 17.5 to 19.4 ns,
the ratio falls to 2.72 to 2.93 and code 1111 overshoots by 1.11 LSB at ff. Those two rows are in
`signoff/pending` with everything else still open; the core is to be redrawn as a compact floorplan.
The extracted core also reads a full-scale error of -0.19 to -0.23 LSB at every corner against
+0.04 to +0.05 on the schematic, which the redraw is to find (its offset bench reads a mean near
+0.9 mV, too small for it).

The real-number model (model/nougat_column.sv, in Icarus) moves the output through a dead time, a
slew at the unboosted rate until the booster is on, a slew at the code's rate that runs past the
linear handover by a recovery time, and the two-pole closed loop of the phase's crossover and phase
margin (one pole where the margin passes 90 degrees). Its figures are fitted from the slew, loop
and offset benches of one corner (model/fit.py). The model bench of the CI run above fits it at each
corner on the schematic column and compares its full-scale settling at code 1111 with the
transistors': 45.6 against 49.6 ns at tt, 62.1 against 66.4 at ss and 54.1 against 53.0 at ff
(8.2, 6.5 and 2.2%). Its own boost ratio is 3.41 to 3.70. On the extracted core, `make model-fit`
(2026-12-23, tt) gives 37.6 against 47.3 ns (20.5%): the drawn booster turns on 18 ns late and the
model's fitted rates do not follow that; this is in `signoff/pending`. model/parameters_tt.json is
that fit. `make model-run` with it (doc/model_run.md, 2026-12-23) settles every count within 95 ns
at code 0000 and within 48 ns at code 1111, with a settled error of -0.25 LSB at every code, the
extracted core's full-scale error; its 100,000-period random-MAC records at 0000 and 1111 give
-0.018 LSB mean, 0.037 LSB sigma and 0.19 LSB worst at both codes. The datasheet (doc/datasheet.md,
`make datasheet`) holds the tables and plots of the CI run above and of that model run.

`make mismatch` was not rerun in full on the redesigned booster (doc/mismatch_results.md holds the
booster before it). Its slew run (the slew bench at tt with 20 fixed seeds, 2026-12-23, schematic)
gives a boost ratio of 3.48 to 3.95 and reverses a rising step in 1 of the 20 seeds (106.9% of the
linear step) against 13 before the redesign. `make crossings` (2026-12-23, schematic core;
doc/crossings.md) settles code 1111 within 75 ns and code 0000 within 114 ns, keeps a phase margin
of at least 79 degrees and the PHI1E-to-PHI1 and PHI1-to-PHI2 gaps at least 1.08 ns at all six
crossings, but the offset's mean +/- 3 sigma of 8 seeds reaches 6.35 to 7.79 mV there, as before.
Its table also lists code 0000's settling against the 100 ns stretch row of code 1111, because the
target sweeps both codes through that row; those lines are not misses.

The layout (doc/column_core_layout.png, drawn by `make layout` and pictured by layout/picture.py)
is 19,259 um2. It holds a common-centroid input pair with dummies, both booster leg banks
interdigitated from four-device unit stacks (one diffusion strip a unit) with dummies at the ends,
matched mirror pairs side by side, Cc and Rz, and substrate and well taps. DRC is clean in the kit's
KLayout deck and LVS matches 196 devices and 12 ports. The script still packs its wiring into
channels, so the booster's side nodes and mirror node carry 81 to 103 fF of wiring where the
booster needs about 25 fF; the core is to be redrawn as a compact floorplan.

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
| `make mismatch` | mismatch bench (counts 0, 8 and 16) at tt, ss and ff, offset bench at tt and slew bench at tt, 20 fixed seeds a code, summary in doc/mismatch_results.md; `JOBS=4` sets the cores that signoff sim takes (all by default) | built, run in full on 2026-12-22 (booster before the redesign); its slew part rerun on 2026-12-23 |
| `make crossings` | settle and loop at both codes, idle, phases and the offset bench (8 seeds) at the six crossings, summary and rows missed in doc/crossings.md; fails when a row is missed; `JOBS` as above | built, run on 2026-12-23 |
| `make layout` | Magic script for the drawn column_core, then DRC, LVS and extraction through signoff | built |
| `make wiring` | the drawn core through `signoff extract`, then measure/wiring.py on build/extracted/column_core.spice: the wiring capacitance of each side node, the booster's mirror node, the amplifier's tail, INN, INP and OUT and the worst of the 108 inner stack nodes, with a pass or miss for each aim of the redraw (25 fF on each side node and on the mirror node, 5 fF on every inner stack node); stops when the netlist lacks a net or a stack node, not on a missed aim | built; on the present drawing it reads 89.5 and 80.5 fF on the side nodes, 103.2 fF on the mirror node and at most 0.41 fF on an inner node |
| `make test` | pytest, every configuration through `signoff run` side by side, then signoff/pending | built |
| `make stimulus` | regenerates the column and mismatch stimulus from measure/pattern.py | built |
| `make model-fit CORNER=tt` | slew, loop and noise benches and 8 offset seeds on the extracted core at one corner (bench/model_fit.toml), then the model's fit into model/parameters_CORNER.json; also runs the model bench on the extracted core and prints its agreement; `JOBS` as above | built, run at tt on 2026-12-23; the tt file is committed |
| `make model-run CORNER=tt` | the model in Icarus with model/parameters_CORNER.json: every count at every code, 100,000 random-MAC periods at 0000 and 1111, summary in doc/model_run.md with doc/model_histogram.png, records in build/model/run/ | built, run on 2026-12-23 |
| `make slew-wired` | slew bench at tt, ss and ff (`CORNERS`) on a copy of the booster with lumped kit capacitors: `SIDE` fF on each side node, `MIRROR` fF on the mirror node, `INNER` fF on every inner stack node (25, 25 and 5 by default), the loads the drawn core must hold; outside CI | built, run on 2026-12-23 |
| `make slew-column CORNER=tt` | the whole column (cells written, phase generator clocked, activations stepped down and up in one transfer phase) at codes 0000, 0001 and 1111 against the block slew bench | built, run on 2026-12-23 |
| `make datasheet` | doc/datasheet.md and its plots (doc/datasheet_*.png) from the last `signoff run` of both configurations under build/signoff and the model run; `DATASHEET_SOURCE` names where those runs were made; stops when an input is missing | built, run on 2026-12-23 on the CI run of cbd7b7c |

A CODE that is not four binary digits stops make before anything runs. The column has no control
logic (the code is a static pin bus), so there is no RTL and no OpenROAD flow.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit per block: compute_cell, phase_generator, feedback_network, bias, amplifier, booster, column_core, nougat_column |
| layout/ | column_core.tcl, the one Magic script that draws the core, and picture.py, which draws the layout's picture |
| bench/ | plain ngspice decks (column, settle, idle, loop, offset, slew, phases, mismatch, noise, slew_column), their shared sources, and the configurations of the outside-CI targets (crossings.toml, model_fit.toml, slew_wired.toml, slew_column.toml) |
| measure/ | the Python measurements that turn what a deck prints into figures, the latch crossing bench, the summaries of make mismatch and make crossings, and the datasheet's generator |
| model/ | the real-number model (nougat_column.sv) and its testbench, the fit (fit.py, equations.py), the Icarus runner of make model-run (run.py), the model bench (bench.py) and the fitted parameters at tt |
| signoff/ | the sign-off configurations (nougat_column of kind models, column_core of kind analog), the locked limits and the pending list |
| tests/ | pytest tests of the measurements; tests/cases/ holds the inputs the project writes, tests/faults/ the planted faults |
| doc/ | design notes, the design review table, CI time, mismatch results, the layout's picture, the model run, and the datasheet with its plots (generated by make datasheet) |

The column_core ports VDD_TAIL and VDD_BOOST feed only the amplifier's tail source and the booster's
copy, so the offset and slew benches read those two currents at a pin on the extracted core too.
The column ties both to VDD.
