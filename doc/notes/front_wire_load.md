# Slow drawn counter front

## Failure
The first drawing of the counter front was one row, 129.9 x 17.8 um (2311 um2), and passed DRC and LVS. Its
own bench (`signoff sim signoff/counter_front.toml counter_front --corner ss_cold`) first read 70 Gray errors
at 120 MHz with a worst tau of 4.86 ns on G7. After its tracks were shortened it read no Gray error, but it
still held 419 fF of wiring, its longest delay at ss_cold was 3.77 ns on G7 against 1.21 ns for the schematic,
and the counter drew 44 to 54 uA against 13 to 17 uA. The counter window of the whole circuit is 3.32 ns at
ss_cold, so that drawing would break counter_rate.

## Cause
Every net ran in one met2 channel between the NMOS and PMOS rows, about 130 um long. Each device had its own
diffusion and each terminal its own stub, 0.40 um apart in the NMOS row and 0.63 um apart in the PMOS row,
where the stubs were met3. A flip-flop then spread over about 20 um of the channel, its inner nets carried
about 9 fF each, and every clk branch carried 13 to 16 fF.

## Fix
The front is drawn in three strips, each an NMOS row, a met1 channel and a PMOS row, stacked and flipped
alternately so that neighbouring strips share a rail.

| Strip | Contents |
|---|---|
| lower | the phase buffers (wide devices as 0.84 um fingers), G1 and G0 |
| middle, flipped | the steering pairs, branch equalisers and end-stage gates, with the branch resets above the branch ends |
| upper | G6 and G7 |

Series and neighbouring devices share their diffusion, and a node that only joins two of them gets no
wire. NMOS terminals climb to the channel in li1 and PMOS terminals descend in met2, so the stubs of both
rows are 0.40 um apart and never cross. Each flip-flop is about 12 um wide, with its clock inverters between
the pass gates they drive. Tracks are ordered by the row that reaches them. Nets that leave a strip rise in
met3 through windows kept clear of the PMOS stubs beside G1. The seven clk branches carry 23.3 um of wire each
(tracks and risers).

## Results
The stacked drawing's figures come from `signoff run signoff/counter_front.toml -j 2` of commit 4a8d02e
(area, wiring and its own bench at the three corners), the schematic's from `signoff sim
signoff/counter_front.toml counter_front --schematic` at each corner, and the first drawing's from the runs
recorded when it was committed (fa28dac).

| Figure | First drawing | Stacked drawing | Schematic |
|---|---|---|---|
| area | 2311 um2 (129.9 x 17.8 um) | 907 um2 (37.5 x 24.2 um) | |
| wiring capacitance | 419 fF | 189 fF | |
| Gray errors at 120 MHz, tt / ss_cold / ff_hot | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| longest delay (G7), tt / ss_cold / ff_hot | 1.94 / 3.77 / 1.47 ns | 1.23 / 2.38 / 0.93 ns | 0.65 / 1.21 / 0.49 ns (G5) |
| delay of G0 / G1 / G6 at ss_cold | 2.96 / 3.60 / 3.61 ns | 1.88 / 2.27 / 2.21 ns | 0.68 / 0.92 / 0.99 ns |
| delay of G2 to G5 (schematic flip-flops) at ss_cold | 1.97 to 2.06 ns | 1.58 to 1.67 ns | 1.20 to 1.21 ns |
| counter current, tt / ss_cold / ff_hot | not kept | 37.0 / 30.3 / 43.5 uA | 17.0 / 13.4 / 21.3 uA |

## Remaining gap
The stacked front is still 1.16 ns slower than its schematic at ss_cold, against an aim of 0.5 ns, and holds
189 fF against an aim of about 150 fF. About 0.4 ns of it is in the steering network and the clk branches
(G2 to G5 are schematic flip-flops), and the rest is in the drawn flip-flops, whose clkn and clkp nets carry
5 to 7 fF each. The largest single loads in the extraction are couplings: each flip-flop's clk track runs
beside its clkn track (about 1.6 fF, which the inverter doubles), and the clk branches lengthened to equal
wire run side by side (about 2 fF between neighbours). rst_n (22 fF) and phib (17 fF) cross the whole front.

Two trials were not kept. Spacing the tracks 0.52 or 0.62 um apart, or the stubs 0.48 um apart, raised the
wiring to 196 to 210 fF (`signoff run signoff/counter_front.toml --only drc,lvs,pex` on each). Placing G1, G6
and G7 over the ends of their branches cut the clk branches to 15.9 um, but G6 and G7 then exchanged their
data across the steering strip, and G7 read 2.51 ns at ss_cold (`signoff sim signoff/counter_front.toml
counter_front --corner ss_cold`).

The front was later redrawn with its devices doubled, which the note on counter_rate with the drawn front
records with its figures.
