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

Every figure below comes from transistor-level ngspice runs of the schematic (no layout is drawn
yet), made by `signoff run signoff/nougat_column.toml` on 2026-12-21 at the corners of the locked
table: tt (1.2 V, 27 C), ss (1.08 V, -20 C, slow passives) and ff (1.32 V, 85 C, fast passives),
both codes where the row asks. The CI corners carry no mismatch; the offset and booster rows draw 40
fixed mismatch seeds.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Written MAC pattern decoded wrong, typical and every corner | 0 | 0 periods, 0 latches | all |
| Worst count error, counts 0 to 16 | 0.5 LSB | 0.051 LSB (signed, +0.038 to +0.051) | ff, code 0000 |
| Input offset, mean +/- 3 sigma, 40 seeds | +/-6 mV | -3.8 to +4.9 mV | tt |
| Full-scale settling to 0.25 LSB, code 0000 | 400 ns | 122 ns | ss |
| Full-scale settling to 0.25 LSB, code 1111 | 150 ns (100 stretch) | 88 ns | ff |
| Settled supply current, code 1111 over 0000 | 1.10 | 1.0006 | ff |
| Phase margin, booster idle, reset and transfer | 55 deg | 83 deg (crossover 7.8 MHz) | ff, transfer |
| Average power, code 1111 at 2.5 MS/s | 300 uW | 128 uW | tt |
| Slew steps over the 16 codes (stretch) | 30% | 164 to 560%, missed | tt, ss |
| Model against transistors | 10% | not built yet | |

Project rows, also from that run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Settled booster current over Is, 40 seeds | 5% | 1.4% | ff, code 1111 |
| Full-scale settling, code 0000 and 1111, slow and hot | 400 / 150 ns | 137 / 77 ns | ss at 85 C |
| Latch writes and AND read-backs at sf and fs, 1.08 and 1.32 V, -20 and 85 C | 0 | 0 | eight crossings |

At tt the booster lifts the rising slew from 5.1 V/us at code 0000 to 21 V/us at code 1111 (slew
bench). Full-scale settling takes 120, 122 and 115 ns at code 0000 and 44, 79 and 88 ns at code
1111 at tt, ss and ff (settle bench). The rising slew climbs with every code but jumps between
codes 1011 and 1100, so the stretch row on even steps is missed; the falling slew steps evenly
(6.6 to 26 V/us). With mismatch, `make mismatch` found a
worst count error of 0.14 LSB over 20 seeds a code at tt (doc/mismatch_results.md).

The figures still open are listed, with their reasons, in `signoff/pending`.

## Getting started

```
make test                # pytest, then signoff run on every configuration in signoff/
make sim-typ CODE=0000   # whole column at the typical corner, one row per period
```

The project needs the machine's ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with
the packages of `requirements.txt` (installed into `.venv` by `.ci/run`), and the sign-off command
`signoff`. `signoff` judges every row of the specification on the project's benches. Only a last
line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item is listed in
`signoff/pending`, which is the one list of what is not met or not built yet.

## Make targets

| Target | What it does | State |
|---|---|---|
| `make sim-typ CODE=0000` | column bench at tt: the written MAC pattern, with count, output and error in LSB for every period | built |
| `make corners CODE=1111` | the same at tt, ss and ff | built |
| `make mismatch` | mismatch bench (counts 0, 8 and 16) and offset bench, 20 fixed seeds a code, summary in doc/mismatch_results.md | built |
| `make test` | pytest, every configuration through `signoff run`, then signoff/pending | built |
| `make stimulus` | regenerates the column and mismatch stimulus from measure/pattern.py | built |
| `make layout` | Magic script for the drawn column_core: DRC, LVS, extraction | not built yet (exits 1) |
| `make model-fit`, `make model-run` | real-number SystemVerilog model, fitted from block runs and swept | not built yet (exits 1) |
| `make datasheet` | datasheet and its plots | not built yet (exits 1) |

A CODE that is not four binary digits stops make before anything runs.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit per block: compute_cell, phase_generator, feedback_network, bias, amplifier, booster, column_core, nougat_column |
| bench/ | plain ngspice decks (column, settle, idle, loop, offset, slew, mismatch) and their shared sources |
| measure/ | the Python measurements that turn what a deck prints into figures, and the latch crossing bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurements; tests/cases/ holds the inputs the project writes, tests/faults/ the planted fault |
| doc/ | design notes, the design review table, CI time and mismatch results |

The CI rows run without mismatch; the offset row and the project row on the booster's idle current
draw 40 fixed mismatch seeds, and `make mismatch` records the count error with mismatch.
