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

`bash .ci/run` on a clean clone, with an empty HOME and CI=true, on this machine's 8 cores
(2026-12-21): 9 min 36 s in all, of which `make test` took 558 s and 57 CPU-minutes. The sign-off
run took about 5 minutes for the rows and 4.5 minutes for the planted fault, which reruns the
column bench at every corner and both codes. The longest single run is the column bench at ff and
code 0000, about 5 minutes, so on 2 cores the same work should take about 30 minutes, inside the
90-minute budget (estimated from the CPU time, not run).
