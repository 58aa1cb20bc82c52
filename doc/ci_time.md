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

The extracted core of the general router's drawing was about four times slower than its schematic in the same bench (the slew bench
at tt took over 9 minutes against about 2.2), because the layout extracts every finger as its own
device and adds about 1,000 wiring capacitors. That is why the column and mismatch benches, the
longest, keep the schematic core, and only the settle, loop, slew and offset benches run the
extracted one (signoff/column_core.toml).

## Whole CI

`bash .ci/run` on a clean clone of commit bb5be9d, with an empty HOME and CI=true, on this machine's
8 cores with nothing else running (2026-12-24), under `/usr/bin/time -v`: exit 0 in 27.8 min, of
which `make test` took 1,647 s, with 10,781 s of user time and 50 s of system time, 180.5
CPU-minutes in all, over the 150 of the budget by 30.5 CPU-minutes. Both configurations ended
SIGNOFF PASS. Its circuits and the benches that CI runs are those of commit 723d8e7, as in the run
of 60eb133 below; bb5be9d adds the locked limits of the drawn compute_cell and feedback_network,
which no configuration includes yet. Five clean-clone runs of these same benches took 136, 141,
149.9, 162.6 and 180.5 CPU-minutes, the later ones higher: the slowest needs 17% of its time taken
out to come within 150, and it is 33% over the fastest, so the budget holds only with a larger cut
than 17%. That is listed in signoff/pending (ci_time).

`bash .ci/run` on a clean clone of commit 60eb133, with an empty HOME and CI=true, on this machine's
8 cores with nothing else running (2026-12-24), under `/usr/bin/time -v`: exit 0 in 25.2 min, of
which `make test` took 1,495 s, with 9,712 s of user time and 46 s of system time, 162.6 CPU-minutes
in all, over the 150 of the budget by 12.6 CPU-minutes. Both configurations ended SIGNOFF PASS. Its
circuits and the benches that CI runs are those of commit 723d8e7; the commits since change the
datasheet's generator and text, tests, docs, an outside-CI bench and signoff/pending. Four
clean-clone runs of these same benches took 136, 141, 149.9 and 162.6 CPU-minutes.

`bash .ci/run` on a clean clone of commit bbbdb4d, with an empty HOME and CI=true, on this machine's
8 cores with nothing else running (2026-12-23), under `/usr/bin/time -v`: exit 0 in 23.2 min, of
which `make test` took 1,377 s, with 8,951 s of user time and 43 s of system time, 149.9
CPU-minutes in all, within the 150 of the budget by 0.1 CPU-minute. Both configurations ended
SIGNOFF PASS. Its benches and circuits are those of commit d8011d0 below, which took 141
CPU-minutes an hour earlier, so two runs of the same CI differ by about 6%, and the budget has no
margin left for a longer bench.

`bash .ci/run` on a clean clone of commit d8011d0, with an empty HOME and CI=true, on this machine's
8 cores with nothing else running (2026-12-23), under `/usr/bin/time -v`: exit 0 in 22.0 min, of
which `make test` took 1,300 s, with 8,439 s of user time and 40 s of system time, 141 CPU-minutes
in all, within the 150 of the budget. Both configurations ended SIGNOFF PASS: signoff/column_core.toml
on the extracted core, signoff/nougat_column.toml on the schematic core. The benches and circuits
are those of commit 723d8e7 below; the commits between change tests, docs and signoff/pending.

`bash .ci/run` on a clean clone of commit 723d8e7, with an empty HOME and CI=true, on this machine's
8 cores with nothing else running (2026-12-23), under `/usr/bin/time -v`: exit 0 in 21.2 min, of
which `make test` took 1,259 s, with 8,127 s of user time and 38 s of system time, 136 CPU-minutes
in all, within the 150 of the budget. Both configurations ended SIGNOFF PASS: signoff/column_core.toml
on the extracted core, signoff/nougat_column.toml on the schematic core. The clean clone of commit
8d9380d an hour earlier, the same but for the mismatch bench at reltol 1e-3 and a 5 ns step, took
106 CPU-minutes and failed: 4 of the 48 mismatch samples stopped with "Timestep too small", so the
mismatch bench went back to 1e-4 and 1 ns (doc/design_notes.md, Benches and tools).

`bash .ci/run` on a clean clone of commit 000d899, with an empty HOME and CI=true, on this machine's
8 cores with nothing else running (2026-12-23), under `/usr/bin/time -v`: exit 0 in 28.7 min, of
which `make test` took 1,704 s, with 10,112 s of user time and 48 s of system time, 169 CPU-minutes
in all. That commit gave column_core its layout in signoff/nougat_column.toml, so every bench of the
whole column ran the extracted core, and both configurations ended SIGNOFF PASS. The 169
CPU-minutes are over the 150 of the budget, so the whole column went back to the schematic core in
CI (commit 8d9380d, the same circuit and drawing). In a pair of single-core runs side by side, the
column bench at tt and code 1111 took 107 s on the extracted core and 73 s on the schematic
(2026-12-23). The column and mismatch benches took reltol 1e-3 and a 5 ns step cap the same day,
which cut a column run at tt and code 1111 from 330 to 72 s on the schematic (doc/design_notes.md,
Benches and tools).

The earlier runs below are kept for comparison.

`bash .ci/run` on a clean clone of commit 06b9f50, with an empty HOME and CI=true, on this machine's
8 cores with nothing else running (2026-12-23), under `/usr/bin/time -v`: exit 0 in 29.6 min, of
which `make test` took 1,756 s, with 11,818 s of user time and 48 s of system time, 198 CPU-minutes
in all. The clean clone of commit cbd7b7c an hour earlier, with the same benches, took 36.0 min
and 200 CPU-minutes, with `make crossings` and `make model-fit` running beside it. A rehearsal on
commit cfeb476 the same day took 269 CPU-minutes with other runs beside it; its offset deck (2 us at
a 1 ns step), its 0.5 ns step cap on the column and mismatch benches and a first-stage mirror that
slowed the settle runs were changed before cbd7b7c (doc/design_notes.md, Benches and tools).

The 198 CPU-minutes are over the 150 that keep CI within 120 minutes on a 2-core machine, so
ci_time is in signoff/pending. The redesigned booster writes every leg and diode unit as its own
series stack, which takes the booster from about 70 to about 165 schematic devices, and the drawn
core has more fingers. By the ngspice logs of the rehearsal, the mismatch bench (48 runs) and the
column bench (6 runs) were about half of the simulation time, the extracted core's offset, slew and
settle runs about a quarter.

The earlier runs below are kept for comparison.

`bash .ci/run` on a clean clone of commit 8debb64, with an empty HOME and CI=true, on this machine's
8 cores with nothing else running (2026-12-22): 19.1 min in all (1,143 s), of which `make test` took
1,125 s, with spec checks of 962 s (nougat_column) and 826 s (column_core). The same benches on
commit f77035a, an hour earlier, took 22.6 min in all (1,356 s), of which `make test`
took 1,340 s. Its spec checks took 1,160 s (nougat_column) and 985 s (column_core), and the
nougat_column faults 151 s. The two runs straddle the 20-minute aim and stay under the 30-minute
ceiling. The
model bench adds one fit and one transistor period at code 1111 a corner, 79 to 97 s each on the
schematic, and the booster fault's second entry reruns it at every corner. A local `make test` of
commit 7344b8a, which also ran the model bench on the extracted core in column_core (219 to 252 s a
corner), took about 27 minutes, so that bench moved to `make model-fit`. The column bench at code
0000 still sets the longest path (784 to 843 s a corner in that local run).

The earlier runs below are kept for comparison.

`bash .ci/run` on a clean clone of commit b68e0b3, with an empty HOME and CI=true, on this machine's
8 cores with nothing else running (2026-12-22): 18.0 min in all, of which `make test` took 1,075 s.
The two configurations run side by side; their spec checks took 986 s (nougat_column) and 868 s
(column_core). The same benches took 19.4 min on commit 5498b10 the same day, and 32 min on commit
484eaf8 on the same machine, where what else ran beside it was not recorded. The landing CI of the
previous stop reported 2,632 s, so the 30-minute ceiling is not shown to hold where CI lands; that
stays in signoff/pending.
