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

Every figure below comes from transistor-level ngspice runs in which column_core is the drawn core,
extracted by Magic with its wiring capacitance (379 devices, 939 capacitors), inside the schematic
column. They were made by `signoff run signoff/nougat_column.toml` and `signoff run
signoff/column_core.toml` in a clean clone of commit 000d899 through `.ci/run` (2026-12-23), where
signoff/nougat_column.toml gave column_core its layout, so that every bench of the whole column ran
the extracted core; both runs ended SIGNOFF PASS. That CI took 169 CPU-minutes, over the budget of
150, so CI now runs the whole column on the schematic core and the core's own rows on the extracted
core (doc/ci_time.md); the circuit and the drawing are the same in both commits.
Corners: tt (1.2 V, 27 C), ss (1.08 V, -20 C, slow passives) and ff (1.32 V, 85 C, fast passives),
both codes where the row asks. The CI corners carry no mismatch; the offset and booster-idle rows
draw 40 fixed mismatch seeds and the count_error_mismatch row 8 seeds a code at every corner.

| Row | Limit | Worst |
|---|---|---|
| Written MAC pattern decoded wrong, typical and every corner | 0 | 0 periods, 0 latches |
| Worst count error, counts 0 to 16 | 0.5 LSB | 0.044 LSB (ff, code 1111) |
| Input offset, mean +/- 3 sigma, 40 seeds, tt | +/-6 mV | -3.66 to +4.36 mV |
| Full-scale settling to 0.25 LSB, code 0000 | 400 ns | 101.9 ns (ss) |
| Full-scale settling to 0.25 LSB, code 1111 | 150 ns (100 stretch) | 65.6 ns (ss) |
| Settled supply current, code 1111 over 0000 | 1.10 | 1.00003 (ff) |
| Phase margin, booster idle, reset and transfer | 55 deg | 78.4 deg (ff) |
| Average power, code 1111 at 2.5 MS/s, tt | 300 uW | 175.6 uW |
| Slew steps over the 16 codes (stretch) | 30% | 33.9 to 63.6%, missed at every corner |
| Model against transistors, full-scale settling at code 1111 | 10% | 8.7% (ss) |

Project rows, from the same run:

| Row | Limit | Worst |
|---|---|---|
| Settled booster current over Is, 40 seeds, ff | 5% | 2.08% |
| Full-scale output error, count 16, every corner and code | 0.5 LSB | 0.033 LSB (ff) |
| Count error with mismatch, 8 seeds a code at tt, ss and ff | 0.5 LSB | 0.093 LSB (ss) |
| Settling at ss and 85 C, code 0000 and 1111 | 400 / 150 ns | 112.3 / 69.7 ns |
| Settling at ss, 1.32 V, -20 C, code 1111 | 150 ns | 62.5 ns |
| Slew steps, every step positive and under twice the linear step | 100% | 63.6% (ff) |
| Slew at code 1111 over code 0000, worse direction | at least 2.9 | 3.17 (ff) |
| Booster turn-on, worse of codes 0111 and 1111 | 10 ns | 9.05 ns (ss) |
| Offset at ss and ff with every leg switch closed (code 1111), 40 seeds | +/-6 mV | -3.79 to +4.86 mV |
| Slew-recovery overshoot at code 1111 (stretch, printed) | 1 LSB | 1.14 LSB (ff), missed |
| Phase gaps PHI1E to PHI1 and PHI1 to PHI2 | at least 1 ns | 1.32 and 1.30 ns (ff) |
| S2 open after the CLK fall (activations fall at 5 ns) | 4 ns | 3.25 ns (ss) |
| Latch writes and AND read-backs at sf and fs, 1.08 and 1.32 V, -20 and 85 C | 0 | 0 |
| The model's slew at code 1111 over code 0000, worse direction | at least 2.9 | 3.17 (ff) |

The slew code buys what it is for. Full-scale settling at both codes, from the same run:

| Corner | Code 0000 | Code 1111 | Code 1111 sooner by | Overshoot at 1111 |
|---|---|---|---|---|
| tt | 97.5 ns | 33.3 ns | 66% | 0.20 LSB |
| ss | 101.9 ns | 65.6 ns | 36% | 0.00 LSB |
| ff | 92.4 ns | 65.3 ns | 29% | 1.14 LSB |
| ss, 85 C | 112.3 ns | 69.7 ns | 38% | |

The booster lifts the rising slew from 8.2 V/us at code 0000 to 27.7 V/us at code 1111 at tt (7.2
to 23.4 at ss, 9.4 to 29.8 at ff), and the falling slew from 8.2 to 36.7 V/us (7.3 to 30.5 and
9.1 to 39.1). Every step between neighbouring codes is positive in both directions at every corner.
The rising curve is concave at the top codes, where code 1111 runs near the output stage's ceiling
(66 uA over about 1.8 pF, a hand estimate), so the 30% stretch row on the steps is missed at every
corner (33.9 to 63.6%). The added current reaches half its peak 8.6 to 9.0 ns after the cells' step
at the worse of codes 0111 and 1111. At ff, code 1111's step overshoots by 1.14 LSB and still
settles in 65 ns; the first-stage mirror that gives the offset its margin is the cause
(doc/design_notes.md, Amplifier).

The real-number model (model/nougat_column.sv, in Icarus) moves the output through a dead time, a
slew at the unboosted rate until the booster is on, a slew at the code's rate that runs past the
linear handover by a recovery time, and the two-pole closed loop of the phase's crossover and phase
margin (one pole where the margin passes 90 degrees). Its figures are fitted from the slew, loop
and offset benches of one corner (model/fit.py). The model bench of the CI run above fits it at each
corner on the extracted core and compares its full-scale settling at code 1111 with the
transistors': 32.5 against 33.3 ns at tt, 59.9 against 65.6 at ss and 65.3 against 65.3 at ff
(2.3, 8.7 and 0.0%). Its own boost ratio is 3.17 to 3.37.
`make model-fit CORNER=tt` (2026-12-23, extracted core, bench/model_fit.toml) fits the same
figures again and meets its agreement row at 2.3%; model/parameters_tt.json is that fit. `make
model-run` with it (doc/model_run.md, 2026-12-23) settles every count within 95.1 ns at code 0000
and 44.5 ns at code 1111 with a settled error of at most +0.013 LSB, and its 100,000-period
random-MAC records at 0000 and 1111 give +0.0094 LSB mean, 0.0166 LSB sigma and 0.079 LSB worst at
both codes. The datasheet (doc/datasheet.md) was made by `make datasheet`'s generator from the CI
run of commit 723d8e7 (whole column on the schematic core, the core's rows on the extracted core)
and that model run.

`make mismatch` (2026-12-23, extracted core, 20 fixed seeds a code; doc/mismatch_results.md):
the count error stays within 0.160 LSB at every corner and code with no wrong count (0.128 at tt,
0.160 at ss, 0.117 at ff); the offset at tt reads -3.46 to +4.76 mV of mean +/- 3 sigma with a
settled booster current of at most 1.66% of Is; and over the 16 codes every slew step stays positive
and under twice the linear step in every seed (worst 94.6% rising and 92.5% falling) with a boost
ratio of 3.12 to 3.51. `make crossings` (2026-12-23, extracted core; doc/crossings.md) meets every
row at the six crossings: the offset's mean +/- 3 sigma of 8 seeds is 3.64 to 4.28 mV, settling
takes 82.5 to 114.9 ns at code 0000 and 37.7 to 69.7 ns at code 1111, the phase margin in transfer
is 77.8 to 90.2 deg, the full-scale error at most 0.047 LSB and the narrowest phase gap 1.08 ns.
The three misses that doc/crossings.md lists are the stretch row settle_1111_fast judged on code
0000's run: `signoff sim --at code=0,15` puts both codes under every settle row, so the 100 ns of
code 1111's stretch row meets code 0000's 109 to 115 ns; code 1111 itself settles within 69.7 ns
at every crossing.

The layout (doc/column_core_layout.png, drawn by `make layout` and pictured by layout/picture.py)
is 5,556 um2, a hand floorplan in one script: the bias bottom left, the booster bottom right and
the amplifier across the top, each group at coordinates chosen for it and each route written out.
The booster holds its four rows of leg and residual-diode units (each unit one diffusion strip of
four devices) with dummy columns at the ends, the DCS pair and its cascodes as dummy-ended ABBA
strips, its sinks as four strips of eight 2.44 um fingers in common centroid, and its mirror and
copy beside the array. The amplifier holds a common-centroid input pair with dummies, the
first-stage mirror and its cascodes ABBA with dummies, and Cc and Rz beside FIRST and OUT. DRC is
clean in the kit's KLayout deck and LVS matches. The wiring of the sensitive nets, read by
`make wiring` from the extracted netlist (extracted layout), against the general router's drawing
that it replaced (the same measure on the netlist that `signoff extract signoff/column_core.toml`
gives at commit 4e5ee34):

| Net | Aim | Hand floorplan | General router |
|---|---|---|---|
| Booster side node sidep | 25 fF | 23.1 fF | 89.5 fF |
| Booster side node siden | 25 fF | 20.2 fF | 80.5 fF |
| Booster mirror node | 25 fF | 18.9 fF | 103.2 fF |
| Amplifier tail | | 11.3 fF | 47.1 fF |
| INN | | 20.8 fF | 48.2 fF |
| INP | | 22.1 fF | 52.4 fF |
| OUT | | 20.7 fF | 126.4 fF |
| Worst of 108 inner stack nodes | 5 fF | 0.20 fF | 0.41 fF |
| Area | 6,000 um2 | 5,556 um2 | 19,259 um2 |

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
| `make sim-typ CODE=0000` | column bench at tt on the extracted core (bench/column_extracted.toml): the written MAC pattern, with count, output and error in LSB for every period | built |
| `make corners CODE=1111` | the same at tt, ss and ff | built |
| `make mismatch` | on the extracted core: mismatch bench (counts 0, 8 and 16) at tt, ss and ff, offset bench at tt and slew bench at tt, 20 fixed seeds a code, summary in doc/mismatch_results.md; `JOBS=4` sets the cores that signoff sim takes (all by default) | built, run in full on 2026-12-23 on the present design (extracted core, 20 minutes on 8 cores for the mismatch bench, 10 more for offset and slew) |
| `make crossings` | on the extracted core: settle and loop at both codes, idle, phases and the offset bench (8 seeds) at the six crossings, summary and rows missed in doc/crossings.md; fails when a row is missed; `JOBS` as above | built, run on 2026-12-23 on the present design (extracted core, 18 minutes on 8 cores) |
| `make layout` | Magic script for the drawn column_core, then DRC, LVS and extraction through signoff | built |
| `make wiring` | the drawn core through `signoff extract`, then measure/wiring.py on build/extracted/column_core.spice: the wiring capacitance of each side node, the booster's mirror node, the amplifier's tail, INN, INP and OUT and the worst of the 108 inner stack nodes, with a pass or miss for each aim of the redraw (25 fF on each side node and on the mirror node, 5 fF on every inner stack node); stops when the netlist lacks a net or a stack node, not on a missed aim | built; on the hand floorplan it reads 23.1 and 20.2 fF on the side nodes, 18.9 fF on the mirror node and at most 0.20 fF on an inner node (table above) |
| `make test` | pytest, every configuration through `signoff run` side by side, then signoff/pending | built |
| `make stimulus` | regenerates the column and mismatch stimulus from measure/pattern.py | built |
| `make model-fit CORNER=tt` | slew, loop and noise benches and 8 offset seeds on the extracted core at one corner (bench/model_fit.toml), then the model's fit into model/parameters_CORNER.json; also runs the model bench on the extracted core and prints its agreement; `JOBS` as above | built, run at tt on 2026-12-23 on the present design; the tt file is committed |
| `make model-run CORNER=tt` | the model in Icarus with model/parameters_CORNER.json: every count at every code, 100,000 random-MAC periods at 0000 and 1111, summary in doc/model_run.md with doc/model_histogram.png, records in build/model/run/ | built, run on 2026-12-23 |
| `make slew-wired` | slew bench at tt, ss and ff (`CORNERS`) on a copy of the booster with lumped kit capacitors: `SIDE` fF on each side node, `MIRROR` fF on the mirror node, `INNER` fF on every inner stack node (25, 25 and 5 by default), the loads the drawn core must hold; outside CI | built, run on 2026-12-23 |
| `make slew-column CORNER=tt` | the whole column (cells written, phase generator clocked, activations stepped down and up in one transfer phase) at codes 0000, 0001 and 1111 against the block slew bench | built, run on 2026-12-23 |
| `make datasheet` | doc/datasheet.md and its plots (doc/datasheet_*.png) from the last `signoff run` of both configurations under build/signoff and the model run; `DATASHEET_SOURCE` names where those runs were made; stops when an input is missing | built, run on 2026-12-23 on the CI run of 723d8e7 |

A CODE that is not four binary digits stops make before anything runs. The column has no control
logic (the code is a static pin bus), so there is no RTL and no OpenROAD flow.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit per block: compute_cell, phase_generator, feedback_network, bias, amplifier, booster, column_core, nougat_column |
| layout/ | column_core.tcl, the one Magic script that draws the core, and picture.py, which draws the layout's picture |
| bench/ | plain ngspice decks (column, settle, idle, loop, offset, slew, phases, mismatch, noise, slew_column), their shared sources, and the configurations of the outside-CI targets (column_extracted.toml, crossings.toml, model_fit.toml, slew_wired.toml, slew_column.toml) |
| measure/ | the Python measurements that turn what a deck prints into figures, the latch crossing bench, the summaries of make mismatch and make crossings, and the datasheet's generator |
| model/ | the real-number model (nougat_column.sv) and its testbench, the fit (fit.py, equations.py), the Icarus runner of make model-run (run.py), the model bench (bench.py) and the fitted parameters at tt |
| signoff/ | the sign-off configurations (nougat_column of kind models, column_core of kind analog), the locked limits and the pending list |
| tests/ | pytest tests of the measurements; tests/cases/ holds the inputs the project writes, tests/faults/ the planted faults |
| doc/ | design notes, the design review table, CI time, mismatch results, the layout's picture, the model run, and the datasheet with its plots (generated by make datasheet) |

The column_core ports VDD_TAIL and VDD_BOOST feed only the amplifier's tail source and the booster's
copy, so the offset and slew benches read those two currents at a pin on the extracted core too.
The column ties both to VDD.
