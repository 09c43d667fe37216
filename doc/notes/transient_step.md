# Whole-circuit transient too slow

## Failure
The first current bench (whole circuit, 2.1 us at tt) took 474 s of CPU, and a profile of 0.5 us showed 5749
time points at 87 ps each, with 3.3 Newton iterations per point. At that rate the ramp (10.7 us) would have
taken about 45 minutes at tt.

## Cause
ngspice limits the time step to TSTEP when no TMAX is given. The decks asked for `tran 0.1n`, so the step
never grew past 0.1 ns even while the ring and counter were quiet. A kit MOSFET also costs about 6 us per
Newton iteration here, three times the figure used for the plan, because each kit device is a subcircuit
with its own parasitic nodes (3627 equations for about 650 devices).

## First fix
The whole-circuit decks moved to `tran 1n`, which leaves the step to the truncation-error control. The same
0.5 us took 81 s and gave the same average supply current (25.24 uA against 25.15 uA).

## Second failure
With the 1 ns cap, the tt ramp read its first three codes 64 to 240 LSB low and counted 14 PHI edges outside
the counter window, while ss_cold was clean. At the failing edges G1 toggled on a rising PHI edge, or no bit
moved. The same whole circuit at 0.5 V in over 1.4 us toggled G0 10 times with a 1 ns cap (also with trtol = 1)
and 7 times with a 0.5 ns or a 0.2 ns cap, which is the right count.

## Cause
A large step at a slow ring lets the simulator step across the flip-flops' master-slave hand-over, so a
latch settles the wrong way. It is a numerical fault, not a circuit one.

## Second fix, and a third failure
The decks moved to a 0.5 ns cap. A start-up case at tt, 0.5 V in (seed 0, after a 1 us reset) still stepped
its count back at a few edges with that cap, and settled within 0.28 ring periods, counting 0 to 35 without a
fault, with a 0.2 ns or a 0.1 ns cap on the same netlist.

## Fix
Every whole-circuit deck (ramp, current, start-up cases, counter_rate) caps the step at 0.2 ns. That case ran
in 52 s of CPU for 3.5 us.
