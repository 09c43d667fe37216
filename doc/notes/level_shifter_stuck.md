# Level shifter output stuck

## Failure
PHI stayed constant in the first vco runs while the ring ran.

## Cause
With one starved tail shared by both cross-coupled loads, the losing load held the tail near 0.5 V, so the
other side could not pull up. A tail of three mirror units then out-pulled the input pair at VR = 0.65 V.

## Fix
Each load has its own starving pfet_01v8_lvt of one mirror unit (6/1 um), below what the input pair sinks at
the lowest rail.

## Later revision
The starve sources are now a quarter of a unit (1.5/1 um), and the rising side is helped by a boost that
conducts only between the latch's flip and PHI's, as described in the note on the level shifter with a starved
boost.
