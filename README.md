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

RESULTS_TABLE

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

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit per block: compute_cell, phase_generator, feedback_network, bias, amplifier, booster, column_core, nougat_column |
| bench/ | plain ngspice decks (column, settle, idle, loop, offset, slew, mismatch) and their shared sources |
| measure/ | the Python measurements that turn what a deck prints into figures, and the latch crossing bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurements; tests/cases/ holds the inputs the project writes |
| doc/ | design notes, the design review table, CI time and mismatch results |

The CI rows run without mismatch; the offset row and the project row on the booster's idle current
draw 40 fixed mismatch seeds, and `make mismatch` records the count error with mismatch.
