# VCO range missed at ss, 1.5 V and 85 C

## Failure
At slow transistors with high passives, 1.5 V and 85 C, the ring ran at 49.24 MHz at 1.1 V in against the
specification's 50 MHz (vco bench, `signoff sim signoff/filca.toml vco --corner ss_cold` of commit 0173a00,
which runs the crossing rows vco_min_input_crossings and vco_max_input_crossings at both supplies and both
temperatures). At 1.95 V and 85 C it ran at 50.25 MHz, and at -20 C at 60.05 and 61.71 MHz. The locked corners
paired ss with -20 C only, and so did the crossings of benches/sweeps.toml, so slow transistors at 85 C had
not been simulated before.

## Cause
The input device's current at full scale falls with heat. A DC run of filca_vtoi at ss with high passives,
1.5 V and 1.1 V in, with the rail held at 0.8 V, gave the figures below. It was a direct ngspice run with the
header of sizing/spice.py, and its script was not committed. The mirror's gain is ITOP over the diode's
current, which adds the bleed to the input device's.

| Temperature | Input device | ITOP | Source | Mirror gain |
|---|---|---|---|---|
| -20 C | 10.70 uA | 25.89 uA | 0.138 V | 2.41 |
| 85 C | 8.89 uA | 21.26 uA | 0.120 V | 2.38 |

The device sits about 0.41 V above its threshold there, so its mobility sets the current, and the
degeneration (12.9 to 13.5 kOhm) carries only 0.12 to 0.14 V. The mirror and the ring (2.32 to 2.33 MHz/uA)
hold their gain, so the 17% loss of the input device reaches the ring whole. The 10 MHz of margin at ss_cold
was the margin of the cold end only.

## Attempts
Each attempt was judged on the range at every supply and temperature crossing, on HD3 at ss_cold and HD2 at
ss_cold_rc_low (the listed misses, which may not worsen by more than 1 dB), and on every other row where it is
met. The runs were `signoff sim signoff/filca.toml vco --corner tt,ss_cold,ff_hot`, `signoff sim
benches/sweeps.toml vco --corner ss_cold_rc_low --at temp=-20` and `FILCA_STARTUP_CASES=restart signoff sim
signoff/filca.toml startup --corner ss_cold`, on copies of commits 3de36c7 and 86963aa with the sizes named.

| Attempt | f at 1.1 V, ss, 85 C, 1.5 V | f at 0.5 V, ff_hot | HD3 at ss_cold | HD2 at ss_cold_rc_low | watchdog_restart at ss_cold |
|---|---|---|---|---|---|
| none | 49.24 MHz | 10.69 MHz | -55.33 dBc | -45.30 dBc | 7.60 |
| 1, fifty-one copies | 51.51 MHz | 11.33 MHz | -55.06 dBc | -46.74 dBc | 8.70 at ss_cold_rc_nom |
| 1, fifty-two copies | 52.25 MHz | 11.54 MHz | -55.63 dBc | -47.20 dBc | 8.70, 61 PHI edges in the stall |
| 2, degeneration 0.35 x 9 um | 50.72 MHz | not run | -54.63 dBc | -41.86 dBc | 7.60 |
| 3, diode 13/2 um | 51.52 MHz | 11.26 MHz | -54.70 dBc | -44.89 dBc | 7.60 at every corner |

More copies (attempt 1) met the range and moved the V-to-f curve towards compression, but in the start-up
bench's held P = N stall the level shifter then ran freely (51 to 67 PHI edges against 1 to 11), so the
watchdog never saw the stall. The fifty-two copies were committed (86963aa) before the start-up bench had been
run on them, and replaced. A narrower input device (5/20 um) with fifty-seven copies, which holds ITOP at
0.5 V on ss_cold and VR in the stall (0.536 V) where they were, also let PHI run (87 edges). The shifter's
starve devices hang on pbias, so they follow the diode's current, and it is the ring's current against theirs
that decides the stall. A smaller degeneration (attempt 2) raises only the top of the range, but it makes the
input device expand more, and HD2 at ss_cold_rc_low worsened by 3.4 dB.

## Fix
The mirror diode is 13 um wide in place of 14 um (attempt 3). It raises the gain of the forty-eight copies and
of the shifter's starve and boost devices alike, by 7 to 9%, so the ring and its shifter keep their ratio.
The same runs gave phi_lowest_input met in all 24 runs (`signoff sim signoff/filca.toml phi`, three corners,
eight samples), and f at 1.1 V of 51.52 MHz at ss, 85 C and 1.5 V, with f at 0.5 V of 11.26 MHz on ff_hot.
HD3 at ss_cold and HD2 at ss_cold_rc_low worsen by 0.63 and 0.41 dB. In the clean-clone CI run of commit
f008d0d every row held, both crossing rows among them, and the model's SNDR at ss_cold read 48.41 dB against
49.27 dB before.

## Left open
The plan's budgets of at least 52 MHz at 1.1 V and at most 11 MHz at 0.5 V are missed at the range's two
ends, ss at 85 C and 1.5 V and ff_hot. Their ratio is 4.58, and both budgets need 4.73, which the mirror's
gain cannot change. The ratio can be raised by a smaller degeneration or a narrower input device, and each
makes the input device expand more at ss (attempt 2). The misses stand in signoff/pending as
vco_range_margin.
