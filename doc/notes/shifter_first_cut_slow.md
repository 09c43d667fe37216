# First cut of the boosted shifter missed counter_rate at 85 C

## Failure
The first cut of the starved-boost shifter (half-unit starve sources, loads 1/0.35 um, Schmitt feedback pfet
1.68/0.15 um, output inverter 0.84/0.42 um) reached tau 3.28 ns and 3 edges outside the window on sample 1
at ss, 1.5 V, 85 C. With the loads narrowed to 0.42 um, the full row (`signoff sim signoff/filca.toml
counter_rate --corner ss_cold -j 2`, build folder sim_rate) still gave 1 to 4 edges outside the window on
samples 3, 4 and 5 at 85 C (tau up to 3.37 ns), while all eight samples at -20 C were clean (tau up to
3.18 ns).

## Cause
The slow edge is PHI rising, which takes 2.1 to 2.25 ns after the stage-0 crossing against 1.5 to 1.9 ns for
PHI falling. At 85 C the stand-in swings only to 0.705 V, so the input pair turns on late, and outa must fall
about 0.6 V against its load and the charge on its starved tail before outb can rise. The boost plays no part
in that first stage: doubling the feeds to four units, or widening the boost devices, moved tau by under
0.03 ns. Its later stages are outb rising to the Schmitt's upper threshold and the output inverter.

## Fix
Single changes were tried on sample 5 at 85 C, the worst, from direct runs of the bench on the signoff netlist.
Each row below is one run of the four windows.

| Change from the first cut with 0.42 um loads | tau max | Edges outside |
|---|---|---|
| none | 3.37 ns | 4 |
| starve a quarter unit | 3.26 ns | 1 |
| starve a quarter unit, feeds four units | 3.26 ns | 1 |
| Schmitt feedback pfet 0.42 um, inverter doubled | 3.24 ns | 1 |
| all three of quarter unit, feedback 0.42 um, inverter doubled | 3.14 ns | 0 |

The last row was kept. The narrower hysteresis and the quarter unit were then checked for extra PHI edges and
for the contest at the lowest rail by the PHI bench at every corner.
