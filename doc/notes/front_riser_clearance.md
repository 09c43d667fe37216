# Risers landing beside PMOS stubs

## Failure
In a trial floorplan that placed G1, G6 and G7 over the ends of their branches, KLayout reported m2.2 and
Magic met2.2 at 2 and 6 places in the lower strip.

## Cause
To land a riser on the drain stub of a branch reset, the clearance between a riser and any PMOS stub had been
cut from 0.45 to 0.40 um. The riser's 0.37 um tall met2 pad then came within 0.13 um of the met2 pad of a
neighbouring stub on the next track.

## Fix
The clearance is 0.45 um again, a riser may land exactly on a stub of its own net, and each reset keeps its
gate stub 0.45 um from its drain. The trial also showed that a flip-flop's clock window vanished when the
keeper shared a diffusion with its neighbour, so a device that opens a window never shares. The trial was
slower than the kept drawing (see the note on the slow drawn counter front) and was not committed.
