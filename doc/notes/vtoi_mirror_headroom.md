# V-to-I saturating near 1.1 V

## Failure
In the V-to-I sweep at tt (sizing/sweep_vtoi.py) the current flattened near 1.1 V in, with pbias at 0.46 V
and the input device in triode.

## Cause
The pfet_01v8_lvt mirror diode, 2/4 um, needed too much gate drive at the top of the range, which left the
input device's drain too low.

## Fix
The diode and its three copies are 6/1 um. The input device is 2/6 um with 38 kOhm of res_high_po, and the
sweep is now monotonic to 1.15 V at the three corners.
