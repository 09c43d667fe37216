# Frequency plan

## 1. Design

The input voltage drives one nfet_01v8_lvt (W/L 2/6 um, body on source) degenerated to ground by a
res_high_po of 0.35 x 40 um (about 38 kOhm at tt). Its drain current, plus a bleed mirrored from IREF,
flows into a pfet_01v8_lvt diode (6/1 um). Three copies of the diode feed the ring rail, so ITOP is three
times the diode current. The diode and its copies share a source node fed from vdd through a
pfet_01v8_lvt limiter that is twelve times the width of a diode carrying 4 uA from IREF, which caps the
mirror near 48 uA and sets the ceiling of DR-6. The ring stage uses nfet_01v8_lvt and pfet_01v8_lvt
inverters (2/0.5 and 4/0.5 um) with a weak cross-coupled latch.

The chosen values are listed below.

| Quantity | Value |
|---|---|
| input device | nfet_01v8_lvt, W 2 um, L 6 um |
| degeneration | res_high_po, W 0.35 um, L 40 um |
| bleed | nfet_01v8 W 0.42 um, L 7 um from the 10 uA diode, 0.13 uA (ss_cold) to 0.29 uA (ff_hot) |
| mirror gain | 3.2 (three unit copies over a 5.625 um diode) |
| ceiling | 12 x 4 uA through the limiter, shared by diode and copies |
| ITOP at tt, 0.8 V | 9.1 uA |

## 2. Checks

Every check of the plan is listed here at each corner. Frequencies come from the vco testbench
(filca_vtoi, the ring, the level shifter, seven dummies and eight idle samplers, VIN through a 10 kOhm
res_high_po), currents from sizing/sweep_vtoi.py with the rail held at 0.7 V.

| Check | Budget | tt | ss_cold | ff_hot | Result |
|---|---|---|---|---|---|
| f at 0.5 V, ff_hot | at most 11 MHz | | | 11.35 MHz | unmet |
| f at 0.5 V, ss_cold | at least 2.5 MHz | | 3.46 MHz | | met |
| f at 1.1 V, ss_cold | at least 52 MHz | | 51.55 MHz | | unmet |
| f at 1.1 V, ff_hot | at most 115 MHz | | | 64.40 MHz | met |
| ITOP ratio, 0.5 V ff_hot to 0.8 V tt | at most 0.30 | | | 0.282 (gain 3) | met |
| f at VIN = VDD | under 128 MHz | 72.80 MHz | 61.61 MHz | 72.77 MHz | met |
| f at 0.5 V (specification) | 2 to 12 MHz | 7.93 MHz | 3.46 MHz | 11.35 MHz | met |
| f at 1.1 V (specification) | 50 to 120 MHz | 62.33 MHz | 51.55 MHz | 64.40 MHz | met |
| HD2, 0.65 to 0.95 V | at most -50 dBc | -45.3 dBc | -34.5 dBc | -43.7 dBc | unmet |
| HD3, 0.65 to 0.95 V | at most -56 dBc | -50.4 dBc | -44.2 dBc | -56.6 dBc | unmet at tt and ss_cold |

The frequencies, HD2 and HD3 above come from the vco testbench in the CI run of commit c23c167 (`signoff run
signoff/filca.toml` on a clean clone), with the ring's clear devices and the mirror gain of 3.2. They are from
the schematic. The clear devices first pulled f at 1.1 V on ss_cold to 49.77 MHz, under the specification's
50 MHz, which the higher mirror gain restored. The ITOP ratio is from the V-to-I sweep at the earlier gain of
3, and the ratio does not depend on the gain.

The ITOP ratio is the diode current ratio, because the bleed flows through the diode and the mirror
copies it: ITOP is 2.58 uA at 0.5 V on ff_hot and 9.14 uA at 0.8 V on tt.

## 3. Window frequencies

The nine window frequencies from the vco testbench are given below (MHz).

| VIN (V) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.6500 | 20.078 | 11.616 | 23.865 |
| 0.6875 | 23.599 | 14.551 | 27.249 |
| 0.7250 | 27.183 | 17.662 | 30.694 |
| 0.7625 | 30.752 | 20.896 | 34.091 |
| 0.8000 | 34.330 | 24.199 | 37.510 |
| 0.8375 | 37.865 | 27.537 | 40.874 |
| 0.8750 | 41.338 | 30.904 | 44.119 |
| 0.9125 | 44.763 | 34.274 | 47.411 |
| 0.9500 | 48.180 | 37.629 | 50.672 |

At ss_cold the slope rises by about 14% across the window, because the input device sits about 0.1 V
above its threshold at the window's bottom and the ring compresses less there. At tt and ff_hot the ring
compresses slightly more than the input device expands, and the slope falls by about 4%.

## 4. Linearity attempts

Each attempt below composed a V-to-I sweep with a ring frequency sweep at the three corners, before the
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
current, so it was dropped. Attempt 4 became the committed ring. On the whole testbench it gives the
figures of section 2.

In every attempt the slope change at ss_cold lies 10 to 13% above that at tt and ff_hot. The ring's
compression falls at ss_cold while the input device's expansion rises, so an nfet_01v8_lvt ring at these
densities does not track the input device closely enough. HD2 and HD3 stay unmet at ss_cold, and the
architecture must be reviewed again for this row.

## 5. Runs

Every figure above comes from one of the runs below.

| Figure | Run |
|---|---|
| f_min, f_max, f_vdd, window, HD2, HD3 | vco testbench with its post script, at tt, ss_cold and ff_hot |
| ITOP and the ratio check | sizing/sweep_vtoi.py at tt, ss_cold and ff_hot |
| ring frequency against current | sizing/sweep_ring.py at tt, ss_cold and ff_hot |
| device densities and thresholds | sizing/sweep_gmid.py at tt, ss_cold and ff_hot |
