# Counter bits toggling twice at 0.45 V in

## Failure
The level shifter trial on a copy of commit 09dc443 saw G0 toggle on two consecutive PHI edges once, at tt
and 0.45 V in, about 0.55 us after reset, while PHI itself was clean. The PHI bench (ring, shifter, dummies and
counter, 1.5 us at a 0.5 ns step cap) shows the same class of event. At tt, the Gray count read between
consecutive PHI edges stepped wrongly in 6 of 8 mismatch samples of the 09dc443 shifter and in 5 of 8 with
the boosted shifter (build folders phi_tt on a scratch copy and sim_phi). In the 09dc443 sample 4, G1 toggled
at a falling PHI edge at 247 ns, as it should, and again at the next rising edge at 312 ns, together with G0,
so the count stepped from 2 back to 0 and then counted down.

## Cause
A numerical fault of the 0.5 ns step cap, not the circuit and not the Johnson stage. The same decks with
the step capped at 0.2 ns count without a fault: sample 2 of the boosted shifter (8 faults at 0.5 ns, none at
0.2 or 0.1 ns) and samples 1 and 3 of the 09dc443 shifter (7 and 8 faults at 0.5 ns, none at 0.2 ns), each a
direct ngspice run of the bench's own deck with only the step changed. This is the fault recorded in the note
on the whole-circuit transient, where a large step lets the simulator cross a flip-flop's master-slave
hand-over. The Johnson stage cannot explain it: it absorbs only a falling first edge from the zero state,
through clk6 and clk7, which move neither G0 nor G1. Most faults come several edges after the release, and
the one at the first edge of 09dc443 sample 3 vanishes at 0.2 ns as well.

## Fix
None in the circuit. The PHI bench keeps its 0.5 ns cap because it judges only PHI against stage 0, and its
counter is there as PHI's load. No bench judges counter bits at a step over 0.2 ns.
