# CI time

## Step cost of the whole column

The first whole-column deck (the column bench at tt, code 1111, 7.2 us simulated, gear integration,
0.5 ns maximum step) was run once by hand with `.option acct` on the schematic netlist:

| Figure | Value |
|---|---|
| Devices | about 370 MOS, 65 MIM caps and one rppd |
| Time points | 40,130 (31,623 accepted, 8,507 rejected) |
| Newton iterations | 108,956 |
| CPU time | 210 s alone on one core, 376 s with six other ngspice runs on the eight cores |
| Cost a time point | about 5.2 ms alone |

The longest deck is the same bench at code 0000 (18 us simulated), about 2.5 times as long. Each
bench's `minutes` in signoff/nougat_column.toml is at least four times its longest run at the slow
corner.

## Whole CI

CI_TIME
