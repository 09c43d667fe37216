# Small and notched landing pads on the met1 tracks

## Failure
The first run of the stacked drawing (`signoff run signoff/counter_front.toml --only drc,lvs,pex`) failed DRC
with KLayout m1.6 at 8 places and Magic met1.6 at 40, and after the pads were enlarged with m1.2 and met1.2
near the left end of the steering strip.

## Cause
An NMOS stub landed on its track through an mcon with a met1 pad of 0.29 x 0.23 um. On a track that holds
a single terminal (a port such as g2) the track is only 0.4 um long, and the union stayed under 0.083 um2.
Where two stubs of one net, or a stub and a riser, landed less than 0.3 um apart, the gap between their pads
left a notch of 0.04 um.

## Fix
Every landing on a track (NMOS stub, PMOS stub, riser) draws the same 0.32 x 0.26 um met1 pad, and pads of one
track that lie less than 0.3 um apart are joined by a bridge of pad height. Nets that share a track keep at
least 0.3 um between their spans, so a bridge never joins two nets. The PMOS contact pads grew to 0.26 x
0.34 um for the same area rule.
