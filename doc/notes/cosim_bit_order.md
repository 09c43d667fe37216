# Decoder vectors reversed in d_cosim

## Failure
A pass-through module in d_cosim showed the inputs and outputs reversed: the first node of a listed
vector reached the most significant bit of the Verilog port.

## Cause
d_cosim maps a vector port most significant bit first, and vlnggen names its library after the first file
ending in .v.

## Fix
The top level lists the decoder's input and output nodes from the most significant bit down, and a
standalone d_cosim deck with a fixed phase and a toggling Gray bit gave the expected codes (0, 0, then 2032
and 16 alternating). The Makefile copies the wrapper to a .v name and passes -sv to Verilator.
