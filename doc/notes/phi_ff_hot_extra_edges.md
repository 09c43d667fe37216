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

PHI and the boosts now follow a set-reset latch instead of the Schmitt on outb. An inverter on each side
(wide pfet, long nfet) senses that side as risen above VDD less a boost device's threshold. A DC sweep of that
inverter alone, without mismatch, puts its threshold at 1.15, 0.96 and 0.72 V at ff_hot, tt and ss_cold
(1.95, 1.8 and 1.5 V supply). A NAND latch records the side that rose last and drives PHI through the old output
inverter, and each boost stays on until its own side has been sensed as risen. While both sides are low the
latch holds, so PHI cannot move back and the other boost is not armed early. The shifter grows from 20 to 26
devices. Its sizes are in sizing/size_ring.py.

The same bench with the new shifter (`signoff sim signoff/filca.toml phi --corner ff_hot,tt,ss_cold
--samples 8 -j 2`, extracted front, commit 6871474 plus this change) gives no error in any sample. The
figures per corner are given below, against the old shifter from the runs above and from the same command at
tt and ss_cold.

| Corner | Edge errors, old | Edge errors, new | Shifter delay, old | Shifter delay, new | Ring |
|---|---|---|---|---|---|
| ff_hot | 2, 0, 0, 0, 0, 0, 2, 2 | 0 in all eight | 10.9 to 15.1 ns | 10.9 to 13.9 ns | 6.76 to 7.33 MHz |
| tt | 0 in all eight | 0 in all eight | 13.7 to 18.3 ns | 8.2 to 9.8 ns | 4.24 to 4.61 MHz |
| ss_cold | 0 in all eight | 0 in all eight | 39.9 to 47.8 ns | 26.1 to 29.0 ns | 1.89 to 2.06 MHz |

Eight other samples at ff_hot (`--seed 2`) also give no error, with the delay 11.1 to 12.9 ns. The delay
falls at tt and ss_cold because the rising side keeps its boost until it has risen. The sampler bench at
ff_hot (failures 0) and the counter bench at ss_cold (gray_errors 0, tau_max 2.38 ns) still pass, but
they do not hold the shifter.

## 4. Cost at the counter rate

The sensor on outa loads the latch, and PHI now waits for the sensor and the NAND latch. counter_rate on the
schematic front at ss_cold, 120 MHz and two samples was run with each shifter (`signoff sim
signoff/filca.toml counter_rate --schematic --samples 2 -j 2`, commit 6871474, with `--at fring_mhz=120` for
the old shifter). Both give no decode error, but the new shifter takes about 0.55 ns of the window's margin,
as the table below shows.

| Shifter | Temperature | tau | Shifter delay |
|---|---|---|---|
| old | -20 C | 2.29 to 2.33 ns | 1.49 to 1.50 ns |
| new | -20 C | 2.90 ns | 1.66 to 1.71 ns |
| old | 85 C | 2.33 to 2.38 ns | 1.55 to 1.56 ns |
| new | 85 C | 2.90 to 2.92 ns | 1.70 to 1.74 ns |

The window is 3.22 to 3.41 ns, so about 0.3 ns is left on the schematic front. The drawn front already
misses the row (see the note on counter_rate with the drawn front), and this shifter will widen that miss
until the front is faster. At 200 MHz (the stretch row) the new shifter gives 72 decode errors at each
temperature. That case was not rerun with the old shifter at this commit.

## 5. Not run

At ss_cold the clear holds stage 0 only 0.2 V apart, too little to pull either side down, so both sides are
high, the latch rests with PHI low, and the first crossing after the release, which also leads low, moves
nothing. The bench allows
this, but the start-up bench, the ramp and the supply current have not been rerun with the new shifter.
