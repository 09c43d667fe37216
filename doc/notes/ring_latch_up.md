# Ring latched with P = N at power-up

## Failure
In the first whole-circuit ramp at tt (schematic, `signoff sim signoff/filca.toml ramp --corner tt`), the ring
never oscillated. Stage 0 carried only the 50 mV that the deck's initial condition put on it, then a few
millivolts, and DOUT stayed at zero. The front's own start-up runs showed the same state held at every corner
and both inputs, and a VDD ramp from 0 V left the ring dead at ff_hot with 1.1 V in.

## Cause
The eight stages with one twist form a loop of sixteen inverters, an even count, so the loop has a stable DC
state with p_k = n_k alternating by stage. Only the cross-coupled latches push against it. They are kept weak
so that a three-wavefront mode decays (DR-7), and at that strength they cannot break the P = N state. No latch
width met both needs in the front's runs.

## Fix
RST_N now reaches the ring. filca_reset_buffer makes an active-high clear, and a minimum NMOS in stages 0 and
1 pulls n0 and n1 low while it is asserted. That holds stages 1 to 7 at p = 1, n = 0 and stage 0 at p = n = 0, so the
ring leaves reset in the state s = 01111111, which carries exactly one wavefront. The clear needs half a ring
period to settle, so RST_N has a minimum low width of 1 us. The clear only fights the starved pull-ups. Every stage carries the same
pair of clear devices (the outp one held off), so the sixteen ring nodes keep equal loads. The latch stays weak
for DR-7. The start-up bench seeds the P = N state and ramps VDD from 0 V with RST_N held low, at every corner.
