# Slow drawn counter front

## Failure
The first drawing of the counter front passed DRC and LVS, but its own bench (`signoff sim
signoff/counter_front.toml counter_front --corner ss_cold`) read 70 Gray errors at 120 MHz, with a worst tau
of 4.86 ns on G7 and 3.64 ns on G0. The extracted netlist held 547 fF of wiring capacitance, about 30 fF on
each clk branch against the 1 fF estimate.

## Cause
Every net of the front runs in one met2 channel between the NMOS and PMOS rows. All seven clk tracks were
drawn over the union of their spans, about 100 um side by side, and the stubs and tracks were 0.26 and 0.30 um
wide at 0.14 um spacing, so neighbouring wires coupled along their whole length.

## Fix
Each clk track is drawn to the length of the longest branch from its own first terminal, which keeps the
branches equal, and G1 is placed beside the branch that clocks it. Stubs and tracks are drawn at minimum width
between contact pads. Nets reached mostly from the PMOS row take the upper tracks, and the tracks of short
nets lie nearest the rows, so that stubs stay short. The wiring fell to 419 fF and the same run read no Gray
error, with a worst tau of 3.77 ns on G7 and 2.89 ns on G0. The front is still slower than its schematic,
because the channel is long. Each flip-flop spans about 20 um of it.
