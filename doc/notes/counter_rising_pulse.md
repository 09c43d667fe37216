# G1 toggled on a rising PHI edge

## Failure
With the Schmitt output on the level shifter, the start-up case at tt, 0.5 V in (seed 0) still did not
settle in a run with a 0.5 ns step cap. G1 toggled 0.3 to 0.5 ns after a rising PHI edge, right after G0 fell,
so the count stepped back. The waveforms showed the steering pulse rising 0.2 ns before G0 fell.
The same case later settled at once with a 0.2 ns or 0.1 ns cap (see the note on the whole-circuit
transient), so the step size made this failure worse than the circuit is. The hazard below is still real,
and the change was kept.

## Cause
The steering pulse rose with PHI. While G0 was still high, the hit device of DP0 connected the rising pulse
through the six-device branch to clk1, which the previous falling edge had left low. clk1 rose part way to
VDD less a threshold before G0 fell and the reset device took over, and G1's flip-flop took that partial edge
as a clock. The same holds for any branch that fired on the previous falling edge. At ss_cold the partial
rise stays under the flip-flop's clock threshold, which is why the fault showed at tt only.

## Fix tried
Delaying the pulse's rise until G0 had toggled made it worse (the count jumped by two). When G0 goes from 0 to
1 on a rising edge, a pulse that is still low discharges clk1. The two halves of the counting sequence need
opposite orders, so no delay serves both.

## Change
The last device of every branch, next to its clk line, is gated by phib instead of VDD (clk6 and clk7, which
had none, each got one). phib leads the pulse by one inverter in both directions, so the gate is open before
the pulse falls and shut before it rises. A rising pulse still recharges the steering tails but never reaches
a clk line, and a clk line that fired is raised only by its reset device. The longest branches (to clk6 and
clk7) are one device longer than the others.

The counter bench (264 edges at 120 MHz, 50 ps steps) gave no Gray error at tt, ss_cold and ff_hot with the
gated branches, and the worst delay at ss_cold rose from 1.25 to 1.31 ns (branch G7).
