# Watchdog blind to a held P = N stall

## Failure
The watchdog restart case of the start-up bench holds the ring at P = N from the end of a supply dip and waits
for the decoder to restart it without RST_N. The decoder never asserted restart at any corner, and DOUT stayed
within 26 LSB of zero until the end of the 8.7 us run, so the row watchdog_restart fails at every corner. The
runs were `FILCA_STARTUP_CASES=restart signoff sim signoff/filca.toml startup --corner CORNER` (tt on commit
d3cc1b8, ss_cold and ff_hot on commit 197f73c, the same circuit and case). Their figures are given below.

| Corner | VR in the stall | PHI edges in the stall | Codes registered from 1.6 us (LSB) | restart_samples |
|---|---|---|---|---|
| tt | 0.440 V | 19 | 0 0 24 8 24 8 24 8 | 8.70, not restarted |
| ss_cold | 0.535 V | 17 | 0 0 24 6 26 6 26 6 | 8.70, not restarted |
| ff_hot | 0.288 V | 19 | 0 0 -8 -24 -8 -24 -8 -24 | 8.70, not restarted |

## Cause
PHI gives a pair of edges after every rising CLK edge in the stall (3 and 9 ns after it at tt, 28 and 42 ns at
ss_cold, 2.3 and 3.0 ns at ff_hot). The samplers' kickback moves VR and the held nodes together, by up to
0.3 V at ff_hot, and the level shifter, whose inputs are equal at P = N, answers the common-mode step with a
PHI pulse. The double-edge counter then moves by one to three counts between samples, so the codes alternate
between about 8 and 24 LSB. The watchdog needs two codes in a row within 8 LSB of zero, and never sees them.
These edges follow the sample clock. They are not the free oscillation of design review DR-14 (110 edges in
950 ns with VR held at 0.45 V by a source), which none of the three runs showed.

## How the stall was set
No supply dip tried left the ring at P = N. The dips ran on V-to-I, ring, level shifter, dummies and counter,
starting from a running one-wavefront ring with RST_N high, and every one left the ring running with a single
wavefront (every stage crossing the same number of times after the dip). The dips are listed below, with
20 ns edges unless stated.

| Corner | VIN | Floor and width |
|---|---|---|
| tt | 0.5 and 1.1 V | 0, 0.4, 0.7 and 1.0 V, each for 0.2 and 1 us |
| ss_cold | 0.5 V | 0 and 0.6 V for 1 us, 0 V for 5 us, 0 V for 1 us with 3 us edges |
| ff_hot | 0.5 V | 0 V for 1 us, 0 V for 1 us with 3 us edges |
| ff_hot | 1.1 V | 0 and 0.6 V for 1 us |

The whole circuit set to P = N by initial conditions, with VDD at its nominal value and no imbalance, left
that state by itself within 0.1 us at tt and ff_hot and within 0.35 us at ss_cold, and ran on.

The case therefore starts at the dip's end with VDD rising from 1.0 V over 100 ns, the ring set to P = N
(stage 0 at VR) by initial conditions, and every ring node switched through 100 Ohm to its P = N level until
the decoder first asserts restart. The stall it tests is one that the circuit was not seen to reach.

## Fix
A copy of the decoder with the watchdog's threshold raised from 8 to 28 LSB, just under the 32 LSB that a ring
at the 2 MHz floor advances per sample, was built for d_cosim outside the project and run in the same case at all
three corners. It restarted the ring, but with little margin on either side: the largest stall code seen is
26 LSB, and a ring below 1.75 MHz would be restarted.

The decoder instead judges two codes in a row. Each must lie within 40 LSB of zero, either way, and their signed
sum within 48 LSB of zero. The kickback stall moves the count by about two PHI edges per sample, so its pairs sum
to about 32 LSB, while a ring at the 2 MHz floor gives at least 64 LSB over two samples. A ring above 126.5 MHz
would read as stalled, against at most 120.19 MHz at VDD (vco bench, ff with low passives at -20 C and 1.95 V,
crossings note section 3.2). The decoder bench has a case with PHI
toggling twice per sample in a stall (phi_stall_kickback), which restarts.

`FILCA_STARTUP_CASES=restart signoff sim signoff/filca.toml startup --corner CORNER` on commit 1c29ae2 (the
decoder with this rule) gave the figures below. Restart rose at 4.603 us at every corner, and the first right code
came 7.60 sample periods after the stall, within the row's 8.

| Corner | VR in the stall | PHI edges in the stall | Codes registered from 1.6 us (LSB) | Ring's own advance (LSB) |
|---|---|---|---|---|
| tt | 0.440 V | 11 | 0 0 24 0 0 0 107 108 | 0 0 0 0 7.5 54.7 107.6 107.5 |
| ss_cold | 0.535 V | 9 | 0 0 24 0 0 0 52 51 | 0 0 0 0 7.5 26.2 51.3 51.3 |
| ff_hot | 0.288 V | 11 | 0 0 2040 0 0 0 157 157 | 0 0 0 0 7.5 80.2 157.0 156.9 |

The codes that follow a restart hold at zero for two samples by design.
