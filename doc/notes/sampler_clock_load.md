# The ring slows while the samplers evaluate

## Failure
The first model built from the vco bench's way of measuring, with every sampler idle (ckb high), gave codes
on the eight-sample ramp at tt that were 21 to 77 LSB above the transistor codes (145 to 880), about 52 LSB
rms. The transistor ramp came from `signoff sim signoff/filca.toml ramp --corner tt` on commit 043f553, and
the model from the scratch table of the sndr bench's block runs on the same circuit.

## Cause
The whole circuit's ring runs at two speeds within a sample. At 0.5 V in on that ramp it ran at 6.32 MHz while
CLK was high and the samplers evaluated, and at 7.11 MHz while they were idle, against 7.41 MHz with the
samplers held idle throughout. Evaluating samplers turn on their input pairs, which loads every ring node
more, and the rail then recovers through the idle half. A code is the phase advance over a whole sample, so
the idle table reads fast by 9.3% at 0.5 V, 8.2% at 0.8 V and 7.7% at 1.1 V.

## Fix
The sndr and agreement benches keep the idle table for its shape and resolution, and add one run with the
sampler array clocked at 1 MS/s through its clock buffer. The run takes the phase advance between the
sampling instants at 1.1 and 2.1 us, at 0.5, 0.8 and 1.1 V. The ratio of the clocked frequency to the idle
one at those inputs is fitted by a parabola, which scales every table point.

At tt the clocked run gave 6.723, 31.948 and 58.398 MHz against 7.409, 34.819 and 63.294 MHz idle (ratios
0.907, 0.918 and 0.923). The 6.723 MHz at 0.5 V agrees with the 6.722 MHz that the whole-circuit ramp ran at
between 1 and 2 us at the same input. With the correction, the same ramp's codes lie 2 to 7 LSB below the
model's (section 3 of the note on the model benches).
