# Bench run times

The times below are the wall times of single runs in the CI run of commit c23c167 (`bash .ci/run` on a clean
clone, 8 cores), taken from the first and last file times of each run folder. Eight runs shared the eight
cores, one ngspice thread each, so they are close to CPU times but include contention. The whole-circuit decks
cap the step at 0.2 ns.

| Bench | Corner | Time per run |
|---|---|---|
| ramp (whole circuit, 10.7 us) | tt | 39.4 min |
| ramp | ss_cold | 32.5 min |
| ramp | ff_hot | 41.9 min |
| current (whole circuit, 2.1 us) | tt | 7.6 min |
| vco (13 inputs) | tt / ss_cold / ff_hot | 3.0 / 2.1 / 3.1 min |
| counter_rate (136 edges at 120 MHz) | ss_cold, per mismatch sample | 12.4 to 16.8 min (17.7 min at 200 MHz) |
| startup (16 cases) | tt / ss_cold / ff_hot | tt and ff_hot about 10 min each, ss_cold over 20 min, three cases at a time (1) |
| counter (264 edges, 50 ps steps) | tt / ss_cold / ff_hot | 6.3 / 7.3 / 6.2 min (1) |
| sampler | tt / ss_cold / ff_hot | 0.6 / 0.7 / 0.6 min (1) |

The ramp at ff_hot misses the plan's 30-minute bound by 12 minutes, and the whole CI run has not been timed to its end (it was stopped after an hour), against the plan's aim of
30 minutes. Both stand in signoff/pending. The 0.2 ns cap is what the counter's flip-flops
need to be simulated correctly (see the note on the whole-circuit transient), so the time has to come from
elsewhere, for instance fewer devices in the samplers, which make up almost half of the circuit.

(1) From `signoff sim` runs of the same netlists after that CI run, the start-up bench in its final form.

counter_rate has since been cut to four seeded windows per run, 46.7 s of CPU per run and about 12.4
CPU-minutes for its 16 binding runs (see the note on counter_rate in seeded windows).
