# CI time

## Step cost of the whole column

The column bench at tt and code 1111 (7.2 us simulated, gear integration, 0.5 ns maximum step) was
run once with `signoff sim` on the schematic, from a copy of bench/column.sp that adds
`.option acct`, with two to four other ngspice runs on the eight cores (2026-12-22):

| Figure | Value |
|---|---|
| Time points | 35,459 (28,526 accepted, 6,933 rejected) |
| Newton iterations | 96,505 |
| Analysis time | 376 s |
| Cost a time point | about 10.6 ms |

The column bench at code 0000 simulates 18 us, about 2.5 times as long. Each bench's `minutes` in
the configurations is at least twice its longest run at the slow corner.

The extracted core is about four times slower than its schematic in the same bench (the slew bench
at tt took over 9 minutes against about 2.2), because the layout extracts every finger as its own
device and adds about 1,000 wiring capacitors. That is why the column and mismatch benches, the
longest, keep the schematic core, and only the settle, loop, slew and offset benches run the
extracted one (signoff/column_core.toml).

## Whole CI

`bash .ci/run` on a clean clone of commit b68e0b3, with an empty HOME and CI=true, on this machine's
8 cores with nothing else running (2026-12-22): 18.0 min in all, of which `make test` took 1,075 s.
The two configurations run side by side; their spec checks took 986 s (nougat_column) and 868 s
(column_core). The same benches took 19.4 min on commit 5498b10 the same day, and 32 min on commit
484eaf8 on the same machine, where what else ran beside it was not recorded. The landing CI of the
previous stop reported 2,632 s, so the 30-minute ceiling is not shown to hold where CI lands; that
stays in signoff/pending.
