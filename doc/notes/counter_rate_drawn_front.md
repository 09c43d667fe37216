# counter_rate with the drawn front

## Failure
With the counter front's extracted netlist in the whole circuit, counter_rate reads 21 or 22 decode errors in
every one of its 16 runs (ss_cold, 1.5 V, -20 and 85 C, eight mismatch samples), with tau up to 3.58 to
3.77 ns against a window of 3.22 to 3.41 ns (`signoff sim signoff/filca.toml counter_rate --corner ss_cold`
at commit 09644ed, and the clean-clone CI run of commit 7df2f19). The same circuit with the schematic front
(`--schematic`, commit 6c79fc5) reads no error, with tau up to 2.52 ns. The errors are about half of the 44
judged edges in each run, the edges at which G0 or G1 toggles.

## Cause
The level shifter takes 1.5 to 1.8 ns from the stage-0 crossing to PHI in both runs, so the difference is in
the front. The drawn front adds about 1.2 ns to G0, G1, G6 and G7 at ss_cold (G0 1.88 ns against 0.68 ns
on the front's own bench). Most of it sits on the drawn flip-flops' clock nets (clkn and clkp carry 5 to
7 fF each, much of it coupling to the neighbouring clk track), and about 0.4 ns in the steering network and
its equal-length clk branches, as the note on the slow drawn counter front records.

## Fix
Not fixed yet, and the row stands in signoff/pending with these figures. This is the first attempt with the
stacked drawing. The next step is a flip-flop drawn for its clock load (clkn and clkp in li1 inside the
block, no clk track beside clkn) and clock inverters sized for the extracted load, with the front redrawn
from the resized schematic. The schematic margin of 0.7 ns shows what the drawing may add.
