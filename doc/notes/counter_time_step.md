# Counter delay read high at a coarse step

## Failure
In the counter bench at a 0.1 ns maximum step, tau_max read 26 ps high and tau_min 37 ps high against a 5 ps
reference run.

## Cause
The step control ran through the counter's fast edges at the full maximum step.

## Fix
The counter bench uses `.tran 50p`, which agrees with the reference within 12 ps. Whole-circuit decks keep a
1 ns cap, because they judge tau against a window of several nanoseconds.
