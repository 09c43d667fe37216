# Circuit fault that moves the model's V-to-f table

## Failure
A circuit fault had to move a figure of the model and be caught by a met row of a short bench. The first
choice was the V-to-I's degeneration resistor at half its length (about 5 kOhm at tt). On a copy of commit
043f553, `signoff sim signoff/filca.toml vco --corner ff_hot` gave f at 0.5 V of 10.93 MHz against 10.69 MHz
without the fault, and f at 1.1 V of 67.48 MHz against 62.27 MHz. vco_min_input stayed met, so the fault was
not caught. Both bleed devices at half their length (9 um to 4.5 um each) gave 11.34 and 62.48 MHz in the
same run, also not caught.

## Cause
At 0.5 V on ff_hot the input device is near cut-off, so the degeneration carries little of the current and
the bleed, mirrored from IREF, is a small part of the 10.7 MHz. Neither slip moves the lowest input enough.

## Fix
The fault draws the mirror diode at half its width (tests/faults/vtoi_narrow_diode.patch, now 6.5 um instead
of 13 um), which doubles the mirror's gain at every input. The same bench on a copy, with the 14 um diode of
that commit drawn 7 um wide, gave f at 0.5 V of 17.18 MHz (the row's limit is 12 MHz) and f at 1.1 V of
94.60 MHz, so the row vco_min_input catches it at ff_hot. It moves the
V-to-f table that the sndr bench hands the model by +61% at 0.5 V and +52% at 1.1 V on ff_hot.
