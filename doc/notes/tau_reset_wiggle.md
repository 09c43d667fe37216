# First ring edge after reset judged as a counter fault

## Failure
The ss_cold ramp in a CI run converted its eight codes within 0.84 LSB but counted one coarse error, a PHI
edge at 0.4011 us, just after RST_N was released, at which no counter bit moved.

## Cause
A measurement fault. While the clear holds n0 and p0 at ground, the stage-0 differential sits at zero and its
numerical wiggles counted as crossings. The delay measurement skips the first edge after the release, because
a falling first edge is absorbed by the Johnson stage and toggles nothing, but it skipped a wiggle instead and
then judged the absorbed edge.

## Fix
The reference crossings of the delay measurement take a 20 mV hysteresis. Run again on the same waveforms, the
ss_cold ramp gives no coarse error and the tt ramp is unchanged (0 coarse errors, 0.609 LSB).
tests/test_ramp.py holds a held node with wiggles.
