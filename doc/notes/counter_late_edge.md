# A late counter edge hidden from tau_max

## Failure
A copy of the counter with the clk7 branch starved (one device at 0.42/6 um) read a worst tau of 1.338 ns at
200 MHz, although G7 never moved in time.

## Cause
An edge whose bit moved later than the next PHI edge was only counted as a Gray error, and its delay was left
out of the maximum.

## Fix
The measurement times the bit that should toggle up to the end of the run and returns infinity if it never
moves. The same copy then read 4 Gray errors and a worst tau of 3.39 ns on G7. tests/test_counter_check.py
holds the case.
