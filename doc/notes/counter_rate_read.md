# counter_rate read each code one sample late

## Failure
The first counter_rate runs at ss_cold, 1.5 V, -20 C and 120 MHz reported 4 decode errors in every mismatch
sample, all near the end-stage counts 64 and 128, with the worst code 32 LSB off, while every PHI edge lay
inside the counter window.

## Cause
A bench fault. The post script read DOUT 1 ns after the falling CLK edge, but the XSPICE bridges and the
d_cosim decoder each add about 1 ns, so it read the previous code. Each code then matched the ring phase
advance of the sample before it, which hides itself while the samples are evenly spaced and shows only where
the spacing changes, around the end-stage counts.

## Fix
DOUT is read 8 ns after the falling edge. Recomputed on the same waveforms (sample 1), the eleven codes lie
within 0.62 LSB of the ring's phase advance, with no coarse error.
