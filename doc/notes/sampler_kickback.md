# Sampler kickback onto the ring nodes

## Failure
The PMOS-input StrongARM draws 1.6 to 5.4 fC from each input when it fires and returns it at reset (ideal
source, three corners). On a ring node of about 10 fF that is a disturbance of tens to hundreds of
millivolts.

## Cause
The input pair's drains swing the full supply while its gates sit on the small, starved ring nodes.

## Fix tried
Input-pair sources on VDD through clocked switches cut the kick to about 5 mV but left the pair in triode,
with an offset above 100 mV sigma. It was rejected. The sampler is kept as it is, and the whole-circuit ramp
measures the ring's true phase through the disturbance, so any phase error that the kick causes is counted.
The kickback stays open for the next sampler revision.
