# Slowed clk7 branch no longer caught

## Failure
The first full run on the stacked front (`signoff run signoff/counter_front.toml -j 2` of commit 49a65cf)
passed every check but faults. The planted fault front_clk7_slow, which draws the clk7 end-stage gate 3 um
long, left the front's row met: G7 read 3.62 ns at ss_cold and no Gray error at 120 MHz.

## Cause
The fault was sized against the first drawing, whose G7 already took 3.77 ns at ss_cold. The stacked front
takes 2.38 ns, so the fault's 1.2 ns no longer carried G7 past half the 8.33 ns ring period.

## Fix
The fault draws the gate 8 um long. In the next run (`signoff run signoff/counter_front.toml -j 1` of commit
d1a913c) it read 2, 4 and 4 Gray errors at tt, ss_cold and ff_hot (G7 at 4.18, 5.51 and 4.63 ns), and
the run ended in SIGNOFF PASS with both faults caught.

With the devices doubled (note on counter_rate with the drawn front), the fault's gate is 1.68/8 and G7 is
faster without it. `signoff run signoff/counter_front.toml -j 2` of commit d8ea71c read 0, 2 and 0 Gray errors
at tt, ss_cold and ff_hot (G7 at 2.70, 4.27 and 2.52 ns), so the fault is still caught, now at ss_cold alone.
