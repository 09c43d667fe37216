# One slow PHI edge clocked the counter twice

## Failure
In the start-up bench at tt with 0.5 V in, after a seeded state and a 1 us reset, the count ran 0, 1, 2, 3
and then back down to 0 before it climbed again, so no case settled within 18 ring periods. At the falling
PHI edge that should have taken the count from 3 to 4, G2 toggled 0.2 ns before PHI crossed VDD/2 and again
0.8 ns after it.

## First reading
At the lowest ring current the level shifter's starved latch moves slowly, and its plain output inverter
passed that slow edge on to PHI. The counter front's two input inverters switch while PHI is still near their
threshold, and their swing couples back onto the weakly driven PHI, so the steering pulse fell twice. The
counter's own bench drove PHI with sharp edges and never showed it.

## Change
The shifter's output became a six-transistor Schmitt trigger of the same polarity, with stacks twice the width
of the old inverter, so a slow or kicked input cannot make PHI cross back. The same case still failed with it
in a run with a 0.5 ns step cap, and settled at once with a 0.2 ns cap, so the failure seen here was at least
partly a numerical one (see the note on the whole-circuit transient). The Schmitt
output is kept, because the shifter's latch is slowest exactly where PHI drives the counter.
