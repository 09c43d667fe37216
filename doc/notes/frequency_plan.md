# Frequency plan

## 1. Design

The input voltage drives one nfet_01v8_lvt (W/L 6/20 um, one finger, body on source in an isolated p-well
inside a deep n-well) degenerated to ground by a res_high_po of 0.35 x 11 um (about 10 kOhm at tt). The well's
junction to the deep n-well loads the source (about 74 fF at tt, see the note on the deep n-well junction). The
drain current, plus a bleed mirrored from IREF, flows into a pfet_01v8_lvt diode of 13/2 um. Forty-eight
pfet_01v8_lvt copies of 0.6/2 um feed the ring rail. The kit gives narrow pfet_01v8_lvt a lower threshold, most
at low VSG and in the cold, so the mirror's gain falls across the window and falls most at ss_cold, where the
input device expands most. The diode's width sets the mirror's gain, and with it the top of the range, f at
1.1 V on ss at 85 C and 1.5 V (note on the VCO range at heat). The diode and its copies share a source node fed
from vdd through a pfet_01v8_lvt limiter thirty times the width of a diode carrying 4 uA from IREF. The ring
stage uses regular-threshold nfet_01v8 inverter NMOS (2/0.5 um), which raise VR and put the ring's compression
step inside the window at ss_cold, with pfet_01v8_lvt inverter PMOS (4/0.5 um) and a weak cross-coupled latch.

The chosen values are listed below. sizing/size_vtoi.py and sizing/size_ring.py hold them.

| Quantity | Value |
|---|---|
| input device | nfet_01v8_lvt, W 6 um, L 20 um, one finger |
| isolated p-well | 10 x 24.58 um drawn (245.8 um2, 69.2 um) |
| degeneration | res_high_po, W 0.35 um, L 11 um |
| bleed | two nfet_01v8 of W 0.42 um, L 9 um in series from the 10 uA diode |
| mirror | diode 13/2 um, forty-eight copies of 0.6/2 um, pfet_01v8_lvt |
| ceiling | pfet_01v8_lvt limiter 60/1 um over a 2/1 um diode carrying 4 uA |
| ring inverters | nfet_01v8 2/0.5 um, pfet_01v8_lvt 4/0.5 um |
| ring latch | nfet_01v8_lvt 0.42/1.5 um, pfet_01v8_lvt 0.42/0.5 um |

## 2. Checks

Every check of the plan is listed here at each corner. The figures come from the vco testbench on a copy of
commit 7e0349a, which held the sizes of section 1 with a 14/2 um diode and one 0.42/20 bleed
(`signoff sim signoff/filca.toml vco --corner C -j 1`,
schematic), with the bench counting sixteen periods after twelve at reltol 1e-4. The ITOP ratio comes from
sizing/sweep_vtoi.py (rail held at 0.7 V) on the same sizes.

| Check | Budget | tt | ss_cold | ff_hot | Result |
|---|---|---|---|---|---|
| f at 0.5 V (specification) | 2 to 12 MHz | 7.604 MHz | 3.743 MHz | 10.909 MHz | met |
| f at 1.1 V (specification) | 50 to 120 MHz | 64.50 MHz | 61.25 MHz | 63.42 MHz | met |
| f at 0.5 V, ff_hot | at most 11 MHz | | | 10.909 MHz | met |
| f at 0.5 V, ss_cold | at least 2.5 MHz | | 3.743 MHz | | met |
| f at 1.1 V, ss_cold | at least 52 MHz | | 61.25 MHz | | met |
| f at 1.1 V, ff_hot | at most 115 MHz | | | 63.42 MHz | met |
| ITOP ratio, 0.5 V ff_hot to 0.8 V tt | at most 0.30 | | | 0.295 (3.83 / 12.99 uA) | met |
| f at VIN = VDD | under 128 MHz, above f at 1.1 V | 106.10 MHz | 82.39 MHz | 108.74 MHz | met |
| HD2, 0.65 to 0.95 V | at most -50 dBc | -67.11 dBc | -61.94 dBc | -63.59 dBc | met |
| HD3, 0.65 to 0.95 V | at most -56 dBc | -59.26 dBc | -55.28 dBc | -64.13 dBc | unmet at ss_cold |
| SNDR, static-curve estimate | | 58.60 dB | 54.43 dB | 60.84 dB | estimate |

The SNDR estimate is printed by benches/vco_post.py from the cubic fit of the window alone (a -6 dBFS sine
near 2 kHz, 16384 samples at 1 MS/s, the phase quantised to 1/16 of a period, no noise). It is not the sndr
row, which needs the behavioural model.

## 3. Window frequencies

The nine window frequencies from the same runs are given below (MHz).

| VIN (V) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.6500 | 20.868 | 15.708 | 23.597 |
| 0.6875 | 24.505 | 19.491 | 26.904 |
| 0.7250 | 28.168 | 23.316 | 30.226 |
| 0.7625 | 31.844 | 27.165 | 33.557 |
| 0.8000 | 35.519 | 31.027 | 36.892 |
| 0.8375 | 39.190 | 34.886 | 40.228 |
| 0.8750 | 42.854 | 38.735 | 43.563 |
| 0.9125 | 46.505 | 42.573 | 46.895 |
| 0.9500 | 50.143 | 46.391 | 50.221 |

At ss_cold the slope rises over the lower part of the window and falls near its top, and this cubic sets
HD3 there. The input device still comes out of cut-off at the window's bottom.

## 4. Linearity attempts

The first four attempts composed a V-to-I sweep with a ring frequency sweep at the three corners, before the
ring was committed. The sweeps had the form of sizing/sweep_vtoi.py and sizing/sweep_ring.py, with the
drain of the input device held at 1 V and the mirror taken as ideal. The figures are HD2 at tt, ss_cold and ff_hot, and the change of slope across the
window (positive is expansive).

| Attempt | Ring | Input | HD2 tt / ss_cold / ff_hot | Slope change |
|---|---|---|---|---|
| 1 | every device L 1 um | 2/2 um, 56 kOhm, ratio 3 | -32.2 / -33.7 / -31.5 dBc | -20 / -16 / -21% |
| 2 | L 0.5 um, n 1 um, p 2 um | 2/2 um, 56 kOhm, ratio 2 | -33.4 / -45.0 / -46.0 dBc | -17 / -4 / +4% |
| 3 | n 2/0.15 um, p 4/0.35 um | 2/2 um, 56 kOhm, ratio 3 | -45.4 / -38.7 / -31.5 dBc | +4 / +9 / +21% |
| 4 | n 2/0.5 um, p 4/0.5 um | 2/4 um, 38 kOhm, ratio 3 | -42.0 / -40.6 / -43.5 dBc | -6 / +7 / -5% |

Attempt 3 also stalls on ff_hot below 1.5 uA, where the leakage of the short ring takes the whole rail
current, so it was dropped. Attempt 4 became the ring of commit c23c167, which gave HD2 of -45.3 / -34.5 /
-43.7 dBc and HD3 of -50.4 / -44.2 / -56.6 dBc on the whole testbench (CI run of that commit). In every one
of these the slope change at ss_cold lay 10 to 13% above that at tt and ff_hot.

The attempts below were made on the whole vco testbench, after the bench was made repeatable (see the note on
the vco testbench's scatter). The design of section 1 is the base. Attempts 1 and 2 were run from copies of
the named commits with `signoff sim benches/sweeps.toml vco_window --corner ss_cold --samples 0 -j 1`, which
prints the window alone, and attempts 2 and 3 also with `signoff sim signoff/filca.toml vco --corner ff_hot -j 1`.
A bleed of 0.42/28 um was tried first for attempt 3 and failed to simulate, because the kit's nfet_01v8 has
no model bin beyond L = 20 um.

| Attempt | Change from the base | HD2 (dBc) | HD3 (dBc) | f at 0.5 / 1.1 V / VDD (MHz) | Commit |
|---|---|---|---|---|---|
| base | input 5.5/20, bleed 0.42/14, otherwise section 1 | -60.04 / -52.00 / -53.70 | -58.23 / -53.96 / -62.95 | tt 7.449 / 62.17 / 104.97, ss_cold 3.793 / 59.18 / 80.83, ff_hot 10.539 / 60.91 / 108.27 | 86310d5 |
| 1 | sixty-nine 0.42/2 copies in place of forty-eight 0.6/2 | not run / -34.11 / not run | not run / -46.68 / not run | not run | 0dca75f |
| 2 | input 6/20 in place of 5.5/20 | not run / -57.92 / -59.55 | not run / -54.64 / -63.12 | ff_hot 11.199 / 63.52 / 108.74 | c9c1ef2 with INPUT_W 6.0 |
| 3 | input 6/20, bleed 0.42/20 in place of 0.42/14 | -67.11 / -61.94 / -63.59 | -59.26 / -55.28 / -64.13 | tt 7.604 / 64.50 / 106.10, ss_cold 3.743 / 61.25 / 82.39, ff_hot 10.909 / 63.42 / 108.74 | 7e0349a |

HD2 and HD3 are given at tt / ss_cold / ff_hot. Every corner of the base is on the expansive side (the
quadratic of the fit against the linear term is +0.013, +0.033 and +0.027 /V at tt, ss_cold and ff_hot),
and across the attempts and mismatch samples the cubic at ss_cold fell by about 2.1 times any rise of the
quadratic. Attempt 1 lowered the mirror's current and made ss_cold far more expansive (quadratic +0.26 /V),
so it was dropped. Attempt 2 centred ss_cold (HD2 -57.9 dBc) and gained 0.7 dB of HD3 there, but it raised f
at 0.5 V on ff_hot to 11.20 MHz against the plan's 11 MHz, so it was dropped as well. Attempt 3 halved
the ring current's floor at 0.5 V by a longer bleed, which brought f at 0.5 V on ff_hot back to 10.91 MHz,
and improved HD2 and HD3 at every corner. It is kept, and section 1 describes it. HD3 at ss_cold stays 0.7 dB
short of the -56 dBc budget (-55.28 dBc), and its static-curve SNDR estimate of 54.4 dB is the worst of the
three corners. Attempt 3 was run with the full deck at the three corners and with the window deck at
ss_cold (-61.79 / -55.24 dBc there).

### 4.1 Mismatch of the narrow copies

These samples were run on the base and not on attempt 3. The base was run over eight mismatch samples at ss_cold with the window-only deck (`signoff sim
benches/sweeps.toml vco_window --corner ss_cold --samples 8 -j 1`, commit 86310d5, the row vco_hd2_mismatch
of benches/sweeps.toml). The figures per sample are given below.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| HD2 (dBc) | -46.10 | -60.36 | -50.43 | -54.10 | -46.78 | -53.37 | -50.43 | -47.54 |
| HD3 (dBc) | -52.31 | -54.66 | -53.48 | -54.01 | -52.53 | -53.81 | -53.55 | -52.93 |
| SNDR estimate (dB) | 45.17 | 53.63 | 48.68 | 51.05 | 45.76 | 50.58 | 48.70 | 46.44 |

HD2 spreads from -60.36 to -46.10 dBc (sigma 4.7 dB), and three samples miss the -50 dBc budget. f at 0.65
V spreads from 14.26 to 15.44 MHz (sigma 0.42 MHz). The samples that fail are the more expansive ones
(quadratic up to +0.066 /V in sample 1), because the base sits on the expansive side at ss_cold. Centring
ss_cold, as attempt 2 did, would move the spread towards the compressive side, but that needs a lever that
keeps f at 0.5 V on ff_hot under 11 MHz. The copies, the input device and the ring all carry mismatch in
these samples, and their shares were not separated.

### 4.2 Start-up of the ring

These runs were made on the base and not on attempt 3, whose ring is the same. The weaker latch (NMOS 0.42/1.5 um, PMOS 0.42/0.5 um) lets three and five wavefronts decay and still breaks
the P = N state. The start-up bench gave the figures below (`FILCA_STARTUP_JOBS=1 signoff sim
signoff/filca.toml startup --corner C -j 1`, commit 0bc7909 at ss_cold and 86310d5 at ff_hot, both with the sizes of
the base). tt was not run.

| Figure | Limit | ss_cold | ff_hot |
|---|---|---|---|
| settle_periods | at most 8 | 0.644 | 0.234 |
| power_up_periods | at most 8 | 0.243 | 0.234 |
| wave_decay_periods | at most 8 | 1.000 | 0.921 |

### 4.3 Overrange and the shifter's mirror unit

f at VDD lies above f at 1.1 V at every corner (section 2). Between the two, ITOP rises monotonically from
1.0 V to VDD at every corner with the rail held at 0.8 V or 1.0 V (a DC sweep of filca_vtoi alone in 10 mV steps,
with the header of sizing/spice.py, on the sizes of section 1): from 24.0 to 57.9 uA at tt, 21.9 to 40.6 uA at
ss_cold and 25.8 to 64.2 uA at ff_hot with the rail at 0.8 V, the smallest step being 0.004 uA (ff_hot, rail at
1.0 V, where the ceiling flattens ITOP near VDD). The ring is monotonic in ITOP (sizing/tables/ring_*.csv), so
an overrange input never reads below full scale. The frequencies between 1.1 V and VDD were not simulated on
the whole testbench.

The level shifter's starve devices (pfet_01v8_lvt 6/1 um from vdd at pbias) no longer copy a fixed share of
ITOP. In a DC sweep of the sizes of section 2 (a 14/2 um diode) with the rail at 0.7 V, one 6/1 device carried
0.25 to 0.26 of ITOP at 0.5 V (0.24 / 0.55 / 0.99 uA at ss_cold / tt / ff_hot, close to the unit currents of
design review finding DR-10), about 0.43 at 0.8 V and 0.60 to 0.65 at 1.1 V (up to 17.8 uA), where a unit used
to carry about 0.31 at every input. A DC run of the same form on the circuit before and after the diode was
narrowed to 13 um, with a 6/1 device held at 0.7 V, gave unit currents 7 to 9% higher after it and shares
within 2% of those before it (0.28 at 0.5 V, 0.45 to 0.48 at 0.8 V and 0.63 to 0.69 at 1.1 V). The shifter is
sized elsewhere, so this is reported rather than changed. The shifter's loads are starved by a quarter of that
device (1.5/1) and its boost is fed by two (12/1). In the integrated circuit the shifter meets phi_lowest_input
at every corner and counter_rate with the schematic front (README, results).

### 4.4 Integrated circuit

After the linearity, level-shifter and drawn-front branches were merged, the bleed was split into two 0.42/9
segments (the note on the bleed at the kit's longest length), and the shifter's input pair and its dummies
load the ring at 2.5/0.15. The vco bench on that circuit, with a 14/2 um diode (`signoff sim
signoff/filca.toml vco --corner
tt,ss_cold,ff_hot -j 2`, commit 6c79fc5, schematic) gave the figures below.

| Corner | f at 0.5 / 1.1 V / VDD (MHz) | HD2 (dBc) | HD3 (dBc) | SNDR estimate (dB) |
|---|---|---|---|---|
| tt | 7.41 / 63.28 / 104.19 | -67.42 | -59.29 | 58.67 |
| ss_cold | 3.55 / 60.05 / 80.83 | -61.76 | -55.43 | 54.52 |
| ff_hot | 10.69 / 62.27 / 106.84 | -62.24 | -64.22 | 60.10 |

HD3 at ss_cold still misses the -56 dBc budget, by 0.57 dB, after the three attempts of section 3. The window
deck over eight mismatch samples at ss_cold (`signoff sim benches/sweeps.toml vco_window --corner ss_cold
--samples 8 -j 2`, same circuit) gave the figures below. Two samples miss the HD2 budget of -50 dBc.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| HD2 (dBc) | -49.87 | -57.21 | -69.57 | -56.60 | -76.72 | -47.85 | -59.84 | -61.02 |
| HD3 (dBc) | -53.53 | -54.91 | -55.57 | -54.64 | -56.13 | -52.86 | -55.19 | -55.02 |
| SNDR estimate (dB) | 48.32 | 52.90 | 55.40 | 52.50 | 56.09 | 46.66 | 53.91 | 54.04 |

## 5. Runs

Every figure above comes from one of the runs below.

| Figure | Run |
|---|---|
| f_min, f_max, f_vdd, window, HD2, HD3, SNDR estimate | vco testbench with its post script, at tt, ss_cold and ff_hot |
| ITOP and the ratio check | sizing/sweep_vtoi.py at tt, ss_cold and ff_hot |
| ring frequency against current | sizing/sweep_ring.py at tt, ss_cold and ff_hot, swept again at commit c9c1ef2 for the regular-threshold inverter NMOS and the new latch |
| device densities and thresholds | sizing/sweep_gmid.py at tt, ss_cold and ff_hot |
