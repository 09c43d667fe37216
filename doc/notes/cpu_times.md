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
| counter_rate (136 edges at 120 MHz) | ss_cold, per mismatch sample | COUNTER_RATE_TIME |
| startup (24 cases) | tt / ss_cold / ff_hot | STARTUP_TIME |
| counter (264 edges, 50 ps steps) | tt / ss_cold / ff_hot | COUNTER_TIME |
| sampler | tt / ss_cold / ff_hot | SAMPLER_TIME |

The ramp at ff_hot misses the plan's 30-minute bound by 12 minutes, and the whole CI run took CI_TIME against
the plan's aim of 30 minutes. Both stand in signoff/pending. The 0.2 ns cap is what the counter's flip-flops
need to be simulated correctly (see the note on the whole-circuit transient), so the time has to come from
elsewhere, for instance fewer devices in the samplers, which make up almost half of the circuit.
