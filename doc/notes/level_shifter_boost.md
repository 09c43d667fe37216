# Level shifter with a starved boost

## 1. Design

The level shifter copies stage 0 of the ring (swinging between ground and VR) to PHI at the supply. Its
nfet_01v8_lvt input pair pulls one side of a cross-coupled pfet_01v8_lvt latch down, and each latch load is
starved by its own source on pbias, the ring's mirror bias. The pair must win that contest at the lowest rail
(0.45 V in), so the starve sources stay a fraction of a mirror unit (design review DR-10). The rising side
gets its extra current from a boost that turns on only once the latch has flipped. Each boost is two series
pfet_01v8, one gated by the other latch output and one by a set-reset latch, fed from two mirror units on
pbias. Once both sides have settled one device of each boost is off, so the contest at the lowest rail is
against the starve source alone, and the boost current falls with the ring current as the rest of the shifter does.
A Schmitt trigger on outb drives PHI through an inverter. An inverter with a high threshold senses outa as
risen, and a NAND latch records whether outa or PHI rose last. The boost of outb is armed once outa has risen
and runs until PHI rises, and the boost of outa is armed once PHI has risen and runs until outa is sensed.
Before the latch, each boost was gated by PHI or its complement, and PHI could turn back at a slow crossing at
ff_hot (see the note on the extra PHI edges at ff_hot). The figures in section 2 are those of that earlier
gating.

The sizes are set in sizing/size_ring.py and listed below.

| Devices | Type | W/L (um) | Reason |
|---|---|---|---|
| xina, xinb | nfet_01v8_lvt | 2.5/0.15 | the pair, matched by the seven dummies |
| xstarvea, xstarveb | pfet_01v8_lvt | 1.5/1 | a quarter of the 6/1 mirror unit |
| xloada, xloadb | pfet_01v8_lvt | 0.42/0.35 | narrow, light gate on the other side |
| xfeeda, xfeedb | pfet_01v8_lvt | 12/1 | two mirror units for the boost |
| xboosta1/2, xboostb1/2 | pfet_01v8 | 0.84/0.15 | gated by the other output and by the latch |
| xoutp1/2, xoutn1/2 | pfet_01v8, nfet_01v8 | 0.84/0.15, 0.42/0.15 | half the old Schmitt |
| xfbp, xfbn | pfet_01v8, nfet_01v8 | 0.42/0.15, 0.42/0.3 | Schmitt feedback |
| xsenseap, xsensean | pfet_01v8, nfet_01v8 | 1.68/0.15, 0.42/0.5 | outa sensor, threshold above a slow crossing's mid-rail level |
| xwonap1/2, xwonbp1/2 | pfet_01v8 | 0.42/0.15 | set-reset latch |
| xwonan1/2, xwonbn1/2 | nfet_01v8 | 0.84/0.15 | set-reset latch, doubled for the stack |
| xdrivep, xdriven | pfet_01v8, nfet_01v8 | 1.68/0.15, 0.84/0.15 | PHI driver, twice the old inverter |

## 2. Figures

The figures below come from the schematic, through `signoff sim` runs of the circuit at commit 37e881d
(counter_rate with the bench of commit 30b5b5d).

counter_rate ran as `signoff sim signoff/filca.toml counter_rate --corner ss_cold -j 2` (build folder
sim_rate3), the PHI bench as `signoff sim signoff/filca.toml phi --corner tt,ss_cold,ff_hot -j 2` (build folder
sim_phi_all). The counter_rate figures per run are listed below, with the stand-in at
0.80 V (-20 C) or 0.70 V (85 C) through 28 to 30 kOhm. The shifter delay runs from the stage-0 crossing to
PHI at VDD/2.

| Sample | -20 C errors | -20 C tau (ns) | -20 C shifter (ns) | 85 C errors | 85 C tau (ns) | 85 C shifter (ns) |
|---|---|---|---|---|---|---|
| 1 | 0 | 2.31 to 2.89 | up to 1.79 | 0 | 2.48 to 3.00 | up to 1.93 |
| 2 | 0 | 2.33 to 3.18 | up to 2.10 | 0 | 2.50 to 3.27 | up to 2.23 |
| 3 | 0 | 2.44 to 2.90 | up to 1.82 | 0 | 2.40 to 3.09 | up to 1.96 |
| 4 | 0 | 2.48 to 2.89 | up to 1.81 | 0 | 2.46 to 3.02 | up to 1.94 |
| 5 | 0 | 2.49 to 2.99 | up to 1.96 | 0 | 2.56 to 3.14 | up to 2.16 |
| 6 | 0 | 2.37 to 2.82 | up to 1.69 | 0 | 2.39 to 2.90 | up to 1.82 |
| 7 | 0 | 2.41 to 2.92 | up to 1.76 | 0 | 2.36 to 3.03 | up to 1.87 |
| 8 | 0 | 2.47 to 2.96 | up to 1.84 | 0 | 2.53 to 3.13 | up to 2.01 |

The window is half the stage-0 period less the 0.80 ns aperture and 0.05 ns skew. The stand-in's half
periods alternate between 4.07 and 4.26 ns as the shifter and samplers load the nodes, so the window is 3.22 to
3.41 ns, and the worst edge (sample 2, 85 C) keeps about 0.1 ns. At 200 MHz (the stretch row) 73 and 82 edges
fall outside at -20 and 85 C, because tau reaches 2.53 ns against a 2.5 ns half period.

The PHI bench runs the ring, the shifter, the dummies and the counter at 0.45 V in for 1.5 us after a 10 ns
reset (build folder sim_phi_all). Its figures over eight mismatch samples at each corner are given below.

| Corner | Edge errors | Stage-0 half periods judged | Ring | Shifter delay |
|---|---|---|---|---|
| tt | 0 | 13 to 15 | 5.07 to 5.67 MHz | 16.1 to 21.4 ns |
| ss_cold | 0 | 5 to 6 | 2.31 to 2.62 MHz | 58.6 to 94.6 ns |
| ff_hot | 0 | 20 to 23 | 7.46 to 8.26 MHz | 6.3 to 8.5 ns |

The first stage-0 crossing after the release is not judged, because stage 0 sits within 20 mV of zero during
the clear and PHI's level there is arbitrary. A first version of the bench judged that crossing too, and
then the 09dc443 shifter counted one error in each of eight samples at tt, because its PHI already sat at
the level the crossing leads to, while the boosted shifter followed it. Each run takes 9 to 12 s, about 4.5 CPU-minutes for
the 24 runs.

The shifter's delay at 0.45 V in is long because the stage-0 edges are slow there and the pair turns on only
well above the crossing. It counts towards the slow case of the counter window, which holds by a
factor of about twenty (Filca architecture, section 8.3).

## 3. Effect on the ring

The wider pair and dummies (2.5 um against 2 um) load every ring node. The vco bench (`signoff sim
signoff/filca.toml vco --corner tt,ss_cold,ff_hot`, build folder sim_vco) gives the frequencies below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| f at 0.5 V | 7.68 MHz | 3.40 MHz | 11.07 MHz |
| f at 1.1 V | 61.00 MHz | 50.48 MHz | 63.14 MHz |
| f at VIN = VDD | 71.20 MHz | 60.33 MHz | 71.37 MHz |
| HD2 / HD3 | -45.2 / -51.6 dBc | -34.7 / -44.3 dBc | -41.7 / -49.1 dBc |

Both frequency rows hold, but f at 1.1 V on ss_cold is only 0.48 MHz above its 50 MHz limit, so the
linearity work must keep the mirror gain up.

## 4. Not run

The supply current, start-up and ramp benches have not been rerun with this shifter. A boost fed from vdd, which
an earlier attempt found to glitch PHI at ff_hot, was not simulated here, so that failure has no figure of the
project's own. The Schmitt thresholds were not measured on their own.
