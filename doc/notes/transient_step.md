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

## Fix
The whole-circuit decks use `tran 1n`, which leaves the step to the truncation-error control. The same 0.5 us
took 81 s and gave the same average supply current (25.24 uA against 25.15 uA). The first tt ramp with this
step ran in about 3 minutes of CPU, because the ring runs slowly over much of the ramp.
