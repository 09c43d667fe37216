# Scatter of the vco testbench

## Failure
With the window frequencies counted over four periods after 100 ns, single window frequencies moved by up to
0.46% when nothing in the circuit changed. On the present circuit, after the bench had been changed to count
sixteen periods after twelve, the 0.725 V point at tt still read 26.864 MHz between 23.455 MHz (0.6875 V) and
30.530 MHz (0.7625 V), so the local slope jumped from 90.9 to 97.8 MHz/V and HD3 at tt read -51.5 dBc.

## Cause
The ring's period depends on the step pattern of the transient at the default reltol of 1e-3. A run of that
input alone gave 26.983 MHz over the same window, and one that followed a run at 0.6875 V gave 26.954 MHz,
with the operating point, the measure window and the threshold unchanged. Within one run the period
wandered by 0.11 to 0.20% (rms over 40 periods). The operating point printed before every run was the same
to 10 mV on every node outside the V-to-I, so no latch carried a state from one input to the next.

## Fix
The deck sets reltol to 1e-4. The same input then read 26.980 and 26.979 MHz with the maximum step at 1/150
and 1/120 of the period and stop times of 1.66 and 3.5 us, and the period wandered by 0.03 to 0.05% within a
run. Settling and counting are now set in ring periods (12 and 16) rather than in nanoseconds, so every
input and corner gets the same accuracy. The deck is written by benches/vco_deck.py, which also writes the
long deck (24 and 64 periods over the window) and the window-only deck for mismatch samples.

## Check
The long deck runs from benches/sweeps.toml. The table below gives the window frequencies of both decks at
ss_cold (MHz).

| VIN (V) | vco, 12 and 16 periods | vco_long, 24 and 64 periods | Change |
|---|---|---|---|
| 0.6500 | 14.9819 | 14.9820 | +0.0007% |
| 0.6875 | 18.6096 | 18.6099 | +0.0016% |
| 0.7250 | 22.2955 | 22.2957 | +0.0009% |
| 0.7625 | 26.0179 | 26.0165 | -0.0054% |
| 0.8000 | 29.7529 | 29.7527 | -0.0007% |
| 0.8375 | 33.4932 | 33.4934 | +0.0006% |
| 0.8750 | 37.2311 | 37.2301 | -0.0027% |
| 0.9125 | 40.9574 | 40.9574 | +0.0000% |
| 0.9500 | 44.6719 | 44.6704 | -0.0034% |

The largest change is 0.0054%, against the 0.05% required. HD2 and HD3 moved from -52.00 and -53.96 dBc to
-52.01 and -53.88 dBc. Both runs are at ss_cold on commit 86310d5 (the design is the same at c9c1ef2):
`signoff sim signoff/filca.toml vco --corner ss_cold -j 1` and `signoff sim benches/sweeps.toml vco_long
--corner ss_cold --samples 0 -j 1`. The long deck was not run at tt or ff_hot.

The scratch runs above were single decks with the header of sizing/spice.py at tt (commit 0bc7909).
