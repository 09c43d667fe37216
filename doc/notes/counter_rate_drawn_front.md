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
Every node of the drawn flip-flops carries 3 to 13 fF of wiring, which the logic tables leave out. Removing
the extracted capacitors of one group of nets at a time from a copy of the front's extracted netlist (front
bench, ss_cold) showed that no single group dominates: the clock nets gave 0.43 to 0.47 ns of G0 and G7's
delay, the outputs 0.40 to 0.65 ns, the latch nodes 0.40 to 0.43 ns, and the steering network and clk branches
0.37 to 0.61 ns. Doubling the devices on the same copy was tried next.

| Devices doubled on the extracted copy | G0 | G7 | Longest |
|---|---|---|---|
| none (stacked drawing) | 1.88 ns | 2.38 ns | 2.38 ns |
| flip-flops | 1.06 ns | 1.87 ns | 1.87 ns |
| flip-flops, steering chain, pulse driver, phase buffer by 1.5 | 1.08 ns | 1.56 ns | 1.56 ns |
| flip-flops by three, the rest as above | 0.85 ns | 1.43 ns | 1.46 ns |

sizing/size_counter.py now scales the flip-flops (keeper excepted), the steering chain, the pulse driver and
clk0's inverter by two (WIRE_SCALE), and rounds the phase buffer to whole minimum widths so that its fingers
stay on the grid. The front was redrawn by the same script from the resized schematic (commit f898745), and
DRC and LVS passed unchanged. The third row above gained 0.1 ns more for half as much area again, and was not
kept.

## Results
`signoff run signoff/counter_front.toml -j 2` of commit d8ea71c ended in SIGNOFF PASS, and `signoff sim
signoff/filca.toml counter_rate --corner ss_cold -j 4` of commit 7abc95c, which also holds the level
shifter's latch (note on the extra PHI edges at ff_hot), read no decode error in its 16 runs.

| Figure | Stacked drawing | Doubled drawing |
|---|---|---|
| area | 907 um2 | 1137 um2 (40.6 x 28.0 um) |
| wiring capacitance | 189 fF | 214 fF |
| longest front delay, extracted, tt / ss_cold / ff_hot | 1.23 / 2.38 / 0.93 ns | 0.88 / 1.61 / 0.70 ns |
| longest front delay, schematic (`--schematic`) | 0.65 / 1.21 / 0.49 ns | 0.53 / 0.93 / 0.43 ns |
| counter current in the front bench, tt / ss_cold / ff_hot | 37.0 / 30.3 / 43.5 uA | 52.6 / 42.7 / 63.9 uA |
| counter_rate decode errors, 16 runs | 21 to 22 per run | 0 |
| counter_rate tau | 3.58 to 3.77 ns | 2.80 to 3.06 ns |

The window is 3.22 to 3.41 ns, so the worst edge keeps about 0.16 ns. At 200 MHz (the stretch row) 79 and 73
edges still fall outside at -20 and 85 C.
