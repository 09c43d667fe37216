# Notches between via pads on a routing track

## Failure
Once the channel tracks were drawn 0.14 um wide with wider pads only at the vias, KLayout reported m2.2 and
Magic met2.2 at 18 places in the counter front.

## Cause
Two stubs of one net that land 0.40 um apart on the same track leave a notch of about 0.12 um between their
pads, which counts as a spacing below 0.14 um.

## Fix
Pads of one track that lie less than 0.3 um apart are joined by a bridge of pad height. Nets that share a
track keep at least 0.3 um between their spans, so a bridge never joins two nets. DRC and LVS are clean.
