# Extra PHI edges at ff_hot and 0.45 V in

## 1. Failure

Once the row phi_lowest_input ran at every corner, the clean-clone CI run of commit 7df2f19 found one extra
pair of PHI edges in samples 1, 7 and 8 at ff_hot (edge_errors 2 in each, 18 to 20 judged half periods,
ring at 6.8 to 7.3 MHz). tt and ss_cold gave no error in any of their eight samples. The same bench had given
no error at any corner on the schematic front, before the V-to-I resizing and the drawn front were merged
(`signoff sim signoff/filca.toml phi --corner tt,ss_cold,ff_hot`, commit 37e881d).

## 2. Cause

The extra edges are a real double transition of the level shifter, not a numerical or measurement fault. In
every failing sample they sit at the first stage-0 crossing after the release, which the bench does not judge
but allows one PHI edge. PHI fell, rose and fell again within 2 ns (18.6, 19.0 and 20.4 ns in sample 1), and
the runt went down to 0.25 V, so it crossed VDD/2 by far, and G0 toggled on its rising edge.

At that crossing stage 0 leaves the clear with p0 at VR and n0 climbing to it, so the differential crawls
through zero (within 30 mV for about 3 ns) while both inputs sit near VR. At ff_hot both lvt input devices
conduct there, and both latch outputs were pulled to mid-rail (outa 0.94 V, outb 0.71 V). The Schmitt on
outb let PHI fall, and PHI armed the boost of outb while outa was still below VDD less a boost device's
threshold, so that boost fired at once and lifted outb back to 1.16 V. PHI rose, the boost swapped sides, and
PHI fell again once the input had grown. The boosts, gated by PHI, closed a loop through the Schmitt
whenever neither side had risen when PHI moved. In the steady crossings the same early firing happens, but
the input is by then large enough to win.

The figures below separate the three suspects. Each run is at ff_hot with eight samples at commit 6871474,
and the direct ngspice runs use a copy of the run's own deck and .spiceinit with the saves added and only
the step cap changed.

| Run | Front | Step cap | Failing samples | PHI edges at the first crossing (sample 1) |
|---|---|---|---|---|
| `signoff sim signoff/filca.toml phi --corner ff_hot --samples 8 -j 2` | extracted | 0.5 ns | 1, 7, 8 | 18.83, 19.26, 20.44 ns |
| the same with `--schematic` | schematic | 0.5 ns | 1, 6 | 18.80, 19.21, 20.40 ns |
| ngspice on the deck of sample 1 | extracted | 0.2 ns | 1 | 18.63, 19.00, 20.32 ns |
| the same | extracted | 0.1 ns | 1 | 18.63, 19.06, 20.37 ns |
| the same | extracted | 0.02 ns | 1 | 18.62, 19.04, 20.34 ns |

The step cap and the extracted front move the edges by a few tenths of a nanosecond and change which samples
fail, but none of them removes the event. phi_post.py counts the edges correctly, since the runt crosses
VDD/2 by 0.7 V and the counter responds to it.

## 3. Fix

The boost of outb must not be armed before outa has really risen, and it must run until PHI has followed
outb. A high-threshold inverter (wide pfet, long nfet) now senses outa as risen, and a NAND set-reset latch
records whether outa or PHI rose last. The boost of outb is armed once outa has risen and runs until PHI rises,
and the boost of outa is armed once PHI has risen and runs until outa is sensed. PHI is still driven by the
Schmitt on outb. At the slow crossing above, outa stays at 0.94 V, below the sensor's threshold (1.15 V at
ff_hot from a DC sweep of the inverter alone, without mismatch), so the boost of outb stays unarmed while PHI
falls, and the boost of outa, already armed, helps the side that is winning. The sensor does trip below the
level at which the boost device turns off, so in steady running the boost of outb still pushes the held-low
outb up to about 0.2 V for some 20 ns after arming, far below the Schmitt's rising threshold (design review
DR-13). The shifter has 30 devices
against 20 before. The sizes are in sizing/size_ring.py.

Two earlier forms were tried and not kept.

| Form | Runs | Result |
|---|---|---|
| PHI driven from a latch set by a sensor on each side (commit 1dc09d2) | phi, 8 samples at each corner, schematic and drawn front; counter_rate with both fronts | PHI edges met at every corner, but PHI fell about 0.57 ns later, because it now waited for outa to rise past the sensor. counter_rate on the drawn front of commit f898745 read 0 to 9 errors per run, tau 3.36 to 3.45 ns |
| PHI from the Schmitt, boosts gated by the same two-sensor latch (working copy of commit bc36f25, not committed) | phi at ff_hot, 8 samples; counter_rate | PHI edges met, but sample 1 read 8 and 12 errors at -20 and 85 C, because the boost of outb stopped at its sensor's threshold (0.71 V at ss_cold), below the Schmitt's rising threshold (1.03 V), and the rest of the rise went unboosted |

The DC thresholds come from one ngspice sweep per corner of the inverter and the Schmitt alone (ss at 1.5 V
and -20 C). The direct runs of the first form used commit 6871474 and the schematic front, and the rest used
the drawn front of commit f898745.

## 4. Results

The figures below come from commit 7abc95c with the drawn front, through `signoff sim signoff/filca.toml phi
--corner ff_hot --samples 8 -j 3` and `--corner tt,ss_cold --samples 8 -j 4`, and `signoff sim
signoff/filca.toml counter_rate --corner ss_cold -j 4` on the same circuit before it was committed.

| Corner | Edge errors (8 samples) | Shifter delay at 0.45 V in | Ring |
|---|---|---|---|
| ff_hot | 0 in every sample | 11.2 to 14.9 ns | 6.76 to 7.33 MHz |
| tt | 0 in every sample | 14.6 to 17.8 ns | 4.24 to 4.61 MHz |
| ss_cold | 0 in every sample | 40.8 to 49.5 ns | 1.89 to 2.06 MHz |

counter_rate reads no decode error in its 16 runs, with tau 2.80 to 3.06 ns against a window of 3.22 to
3.41 ns and a shifter delay of 1.60 to 1.94 ns. The Schmitt alone, with the boosts gated by PHI, gave tau
2.73 to 2.90 ns on the same front, so the latch costs about 0.15 ns of the window.
