# Sampler offset

## 1. Measurement

The sampler's input offset is measured by benches/sampler_offset.sp, which clocks two samplers at 50 MHz while
the differential input ramps from -100 to +100 mV in 2 mV per decision, one at a 0.2 V common mode and one at
VDD/2, each fed through about 20 kOhm of kit poly. The offset is the difference at which the held output
first rises. `make sampler-offset` runs it over 16 fixed-seed mismatch samples at each corner, outside CI.

The figures below come from that target on the schematic at commit 2cafd12. Mean and sigma are over the
16 samples of each sampler.

| Corner | 0.2 V mean / sigma | 0.2 V worst | VDD/2 mean / sigma | VDD/2 worst |
|---|---|---|---|---|
| tt | -10.2 / 28.3 mV | -87.0 mV | -3.3 / 14.2 mV | 27.9 mV |
| ss_cold | -17.6 / 26.9 mV | -94.5 mV | -2.8 / 16.2 mV | 28.4 mV |
| ff_hot | -16.2 / 35.1 mV | -91.0 mV | -8.8 / 16.2 mV | 31.9 mV |

The offset is two to three times larger at 0.2 V than at VDD/2, because the lvt input pair works near its
threshold with little overdrive there. The
resolution is 2 mV.

## 2. Effect on the counter window

A sampler offset moves the instant at which a bit is decided by the offset divided by the slope of its
input. For the counter bits, whose inputs swing rail to rail in well under a nanosecond, this is a few
picoseconds and is covered by the aperture that counter_rate already subtracts.

For the reference phase, the offset shifts the sampled stage-0 crossing against the counter delay tau. The
design review's finding DR-12 put this at 0.4 to 0.8 ns sigma for a 37 mV sigma at the slowest ring edges,
where tau itself is 15 to 98 ns (the ramp bench's slowest edges in the first circuit). The measured sigma
at the 0.2 V common mode is at most 35 mV, and even the worst sample (95 mV, about 2 ns at that slope) stays
a factor of seven below the shortest of those delays. The shifter flips only after its input has passed the
pair's threshold, well above the crossing at which the sampler decides, so tau cannot become negative either.
The slow case of the counter window therefore needs no mismatch bench of its own, and the ramp post script's
per-edge check of tau at every corner stays as its test.

## 3. Effect on the fine code

The same offset moves each fine decision by a fraction of a fine step. At a 3.5 MHz ring a 95 mV offset is
about 2 ns against a fine step of 18 ns, so it stays within a quarter of an LSB, and it is a static error of
that phase, not a coarse error. The whole-circuit ramp, which compares codes with the ring's own phase, runs
without mismatch, so this share of the code error is not measured there.
