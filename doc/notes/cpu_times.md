# Bench run times

The whole CI was run five times on a clean clone of main with shared/ beside it and an empty HOME, on an otherwise
idle 8-core machine, under `/usr/bin/time -v bash .ci/run`. The figures are given below.

| Run | Wall time | User + system CPU | Result |
|---|---|---|---|
| commit eb46204 | 27.6 min | 11159 + 92 s = 187.5 CPU-minutes | exit 0, counter_front PASS, filca OPEN |
| commit 7df2f19, the PHI row at every corner | 28.5 min | 11711 + 93 s = 196.7 CPU-minutes | exit 2, counter_front PASS, filca FAIL on phi_lowest_input at ff_hot, since listed in signoff/pending |
| commit 0ccb8d7, that row listed | 23.5 min | 9372 + 81 s = 157.5 CPU-minutes | exit 0, counter_front PASS, filca OPEN |
| commit 0d18025, doubled front and boost latch | 27.0 min | 11258 + 93 s = 189.2 CPU-minutes | exit 0, counter_front PASS, filca OPEN with counter_rate and phi_lowest_input met |
| commit afb61c8, comments only changed since | 28.1 min | 11558 + 95 s = 194.2 CPU-minutes | exit 0, same verdicts and figures |
| commit a26a30c, model, sndr, agreement, decoder benches and flow, watchdog case, two more faults | 57.9 min | 15287 + 113 s = 256.7 CPU-minutes | exit 0, counter_front PASS, filca PASS |
| commit f008d0d, vco crossing rows at twelve supply and temperature pairs, 13 um mirror diode | 76.0 min | 23688 + 141 s = 397.1 CPU-minutes | exit 0, counter_front PASS, filca PASS |

The wall time meets the plan's aim of 30 minutes on 8 cores. The summed CPU time of the same benches moved
by 39 CPU-minutes between runs, and four of the five runs miss the plan's 180 CPU-minutes, which a two-core machine would need to finish inside CI's 120 minutes, and stands in
signoff/pending.

The split by bench comes from the first and last file times of each run folder of the second run. Eight
or more runs shared the eight cores, so each single-thread run's time is close to its CPU time. The
start-up bench runs three cases at a time inside one folder, so its CPU time is about three times its
folder time less the idle tail of each corner, and its share is the rest of the total.

| Bench | Runs | Summed folder time |
|---|---|---|
| ramp (whole circuit, 10.7 us, drawn front) | 3 | 69.1 min |
| startup (26 cases per corner, three at a time) | 3 | 41.5 min |
| counter_rate (four seeded windows per run) | 18 | 21.4 min |
| vco (reltol 1e-4, counted in ring periods) | 3 | 17.3 min |
| phi (1.5 us, eight samples per corner) | 24 | 13.1 min |
| counter (264 edges, 50 ps steps, drawn front) | 3 | 12.3 min |
| counter_front fault front_clk7_slow | 5 | 9.0 min |
| counter_front bench | 3 | 5.4 min |
| current | 1 | 3.2 min |
| sampler | 3 | 1.7 min |

counter_rate fell from about 48 to 21 minutes with the seeded windows. The ramp rose from 7 to 9 minutes
per corner (clean-clone CI of commit 09dc443) to about 23, with the drawn front's 650 extracted capacitors
in the circuit and more runs sharing the cores. The vco bench's tighter reltol, which its repeatability
needs, costs about 5 minutes per corner. The ramp and the start-up bench are where the next cut has to come
from.

In the run of commit a26a30c the agreement bench ran last and alone: its own eight-sample transistor ramp at tt
and its block runs (table, clocked runs, counter, noise and the input-lag step) run in series inside one
command, about 27 minutes, and began only once the ramp benches had freed their cores. The sndr bench takes
13 to 14 minutes per corner, the start-up bench gained the watchdog restart case (a whole-circuit run of 8.7 us
per corner), and the two new faults rerun the vco bench at three corners and the decoder bench. The wall time
and the CPU time both miss the plan's aims, and no cut has been made yet.

In the run of commit f008d0d the vco bench ran fifteen times in place of three, because the crossing rows run
it at four supply and temperature pairs of each corner. Its run folders add up to 93.5 minutes against 17.3,
and no cut has been made. The rest of the rise of 140 CPU-minutes over the run of commit a26a30c was not split by
bench.
