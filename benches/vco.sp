vco: V-to-I, ring, level shifter and sampler loads
* ============================================================================
* vco.sp                    Ring frequency against input voltage
* ============================================================================
* Written by benches/vco_deck.py, settling 12 and counting 16 periods.
.include "spice/filca_ring.spice"

* supplies and reference
vdd      vdd  0    {vdd}
iref     vdd  iref 10u

* input through a 10 kOhm poly source
vsrc     vs   0    0.5
xrsrc    vs   vin  0    sky130_fd_pr__res_high_po w=0.35 l=10.5

* V-to-I, ring and level shifter
xvtoi    vin  iref vr   pbias vdd 0 filca_vtoi
xring    p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vr 0 0 filca_ring
xshifter p0 n0 phi pbias vdd 0 filca_level_shifter

* loads, samplers idle with ckb high
xdummy1  p1 n1 vdd 0 filca_shifter_dummy
xdummy2  p2 n2 vdd 0 filca_shifter_dummy
xdummy3  p3 n3 vdd 0 filca_shifter_dummy
xdummy4  p4 n4 vdd 0 filca_shifter_dummy
xdummy5  p5 n5 vdd 0 filca_shifter_dummy
xdummy6  p6 n6 vdd 0 filca_shifter_dummy
xdummy7  p7 n7 vdd 0 filca_shifter_dummy
xsampler0 p0 n0 vdd q0 qb0 vdd 0 filca_sampler
xsampler1 p1 n1 vdd q1 qb1 vdd 0 filca_sampler
xsampler2 p2 n2 vdd q2 qb2 vdd 0 filca_sampler
xsampler3 p3 n3 vdd q3 qb3 vdd 0 filca_sampler
xsampler4 p4 n4 vdd q4 qb4 vdd 0 filca_sampler
xsampler5 p5 n5 vdd q5 qb5 vdd 0 filca_sampler
xsampler6 p6 n6 vdd q6 qb6 vdd 0 filca_sampler
xsampler7 p7 n7 vdd q7 qb7 vdd 0 filca_sampler

* one wavefront at the start
.ic v(p0)=0.7 v(p1)=0.7 v(p2)=0.7 v(p3)=0.7 v(p4)=0 v(p5)=0 v(p6)=0 v(p7)=0
.ic v(n0)=0 v(n1)=0 v(n2)=0 v(n3)=0 v(n4)=0.7 v(n5)=0.7 v(n6)=0.7 v(n7)=0.7

* The ring's period moves by about 0.4% with the step pattern at the
* default reltol, which is more than the window's curvature.
.options reltol=1e-4

.control
set num_threads=1
save phi vdd
set settle = 12
set counted = 16
set last = 17

* Each input gets its own run and its own measure names, so a failed measure
* stops the run instead of leaving a stale value behind. Vectors die with
* their run, so the period is carried in a variable. A short probe gives
* the period at the lowest input. Every later input runs with the period of
* the one below it, which is longer while f rises.
alter vsrc dc = 0.5
tran 2n 1.6u 0 2n
let half = 0.5 * v(vdd)[0]
meas tran ta_probe when v(phi)=$&half rise=2 td=400n
meas tran tb_probe when v(phi)=$&half rise=3 td=400n
let period = tb_probe - ta_probe
set period = $&period

* input 0.5 V
alter vsrc dc = 0.5
let tdelay = $settle * $period
let tstop = tdelay + 1.5 * ($counted + 2) * $period
let tmax = $period / 150
tran $&tmax $&tstop 0 $&tmax
let half = 0.5 * v(vdd)[0]
let tdelay = $settle * $period
meas tran ta_min when v(phi)=$&half rise=1 td=$&tdelay
meas tran tb_min when v(phi)=$&half rise=$last td=$&tdelay
let period = (tb_min - ta_min) / $counted
let f_min = 1 / period / 1e6
echo f_min_mhz = $&f_min
set period = $&period

* f at least doubles from 0.5 to 0.65 V at every corner
let period = 0.5 * $period
set period = $&period

* input 0.65 V
alter vsrc dc = 0.65
let tdelay = $settle * $period
let tstop = tdelay + 1.5 * ($counted + 2) * $period
let tmax = $period / 150
tran $&tmax $&tstop 0 $&tmax
let half = 0.5 * v(vdd)[0]
let tdelay = $settle * $period
meas tran ta_w0 when v(phi)=$&half rise=1 td=$&tdelay
meas tran tb_w0 when v(phi)=$&half rise=$last td=$&tdelay
let period = (tb_w0 - ta_w0) / $counted
let f_w0 = 1 / period / 1e6
echo f_w0_mhz = $&f_w0
set period = $&period

* input 0.6875 V
alter vsrc dc = 0.6875
let tdelay = $settle * $period
let tstop = tdelay + 1.5 * ($counted + 2) * $period
let tmax = $period / 150
tran $&tmax $&tstop 0 $&tmax
let half = 0.5 * v(vdd)[0]
let tdelay = $settle * $period
meas tran ta_w1 when v(phi)=$&half rise=1 td=$&tdelay
meas tran tb_w1 when v(phi)=$&half rise=$last td=$&tdelay
let period = (tb_w1 - ta_w1) / $counted
let f_w1 = 1 / period / 1e6
echo f_w1_mhz = $&f_w1
set period = $&period

* input 0.725 V
alter vsrc dc = 0.725
let tdelay = $settle * $period
let tstop = tdelay + 1.5 * ($counted + 2) * $period
let tmax = $period / 150
tran $&tmax $&tstop 0 $&tmax
let half = 0.5 * v(vdd)[0]
let tdelay = $settle * $period
meas tran ta_w2 when v(phi)=$&half rise=1 td=$&tdelay
meas tran tb_w2 when v(phi)=$&half rise=$last td=$&tdelay
let period = (tb_w2 - ta_w2) / $counted
let f_w2 = 1 / period / 1e6
echo f_w2_mhz = $&f_w2
set period = $&period

* input 0.7625 V
alter vsrc dc = 0.7625
let tdelay = $settle * $period
let tstop = tdelay + 1.5 * ($counted + 2) * $period
let tmax = $period / 150
tran $&tmax $&tstop 0 $&tmax
let half = 0.5 * v(vdd)[0]
let tdelay = $settle * $period
meas tran ta_w3 when v(phi)=$&half rise=1 td=$&tdelay
meas tran tb_w3 when v(phi)=$&half rise=$last td=$&tdelay
let period = (tb_w3 - ta_w3) / $counted
let f_w3 = 1 / period / 1e6
echo f_w3_mhz = $&f_w3
set period = $&period

* input 0.8 V
alter vsrc dc = 0.8
let tdelay = $settle * $period
let tstop = tdelay + 1.5 * ($counted + 2) * $period
let tmax = $period / 150
tran $&tmax $&tstop 0 $&tmax
let half = 0.5 * v(vdd)[0]
let tdelay = $settle * $period
meas tran ta_w4 when v(phi)=$&half rise=1 td=$&tdelay
meas tran tb_w4 when v(phi)=$&half rise=$last td=$&tdelay
let period = (tb_w4 - ta_w4) / $counted
let f_w4 = 1 / period / 1e6
echo f_w4_mhz = $&f_w4
set period = $&period

* input 0.8375 V
alter vsrc dc = 0.8375
let tdelay = $settle * $period
let tstop = tdelay + 1.5 * ($counted + 2) * $period
let tmax = $period / 150
tran $&tmax $&tstop 0 $&tmax
let half = 0.5 * v(vdd)[0]
let tdelay = $settle * $period
meas tran ta_w5 when v(phi)=$&half rise=1 td=$&tdelay
meas tran tb_w5 when v(phi)=$&half rise=$last td=$&tdelay
let period = (tb_w5 - ta_w5) / $counted
let f_w5 = 1 / period / 1e6
echo f_w5_mhz = $&f_w5
set period = $&period

* input 0.875 V
alter vsrc dc = 0.875
let tdelay = $settle * $period
let tstop = tdelay + 1.5 * ($counted + 2) * $period
let tmax = $period / 150
tran $&tmax $&tstop 0 $&tmax
let half = 0.5 * v(vdd)[0]
let tdelay = $settle * $period
meas tran ta_w6 when v(phi)=$&half rise=1 td=$&tdelay
meas tran tb_w6 when v(phi)=$&half rise=$last td=$&tdelay
let period = (tb_w6 - ta_w6) / $counted
let f_w6 = 1 / period / 1e6
echo f_w6_mhz = $&f_w6
set period = $&period

* input 0.9125 V
alter vsrc dc = 0.9125
let tdelay = $settle * $period
let tstop = tdelay + 1.5 * ($counted + 2) * $period
let tmax = $period / 150
tran $&tmax $&tstop 0 $&tmax
let half = 0.5 * v(vdd)[0]
let tdelay = $settle * $period
meas tran ta_w7 when v(phi)=$&half rise=1 td=$&tdelay
meas tran tb_w7 when v(phi)=$&half rise=$last td=$&tdelay
let period = (tb_w7 - ta_w7) / $counted
let f_w7 = 1 / period / 1e6
echo f_w7_mhz = $&f_w7
set period = $&period

* input 0.95 V
alter vsrc dc = 0.95
let tdelay = $settle * $period
let tstop = tdelay + 1.5 * ($counted + 2) * $period
let tmax = $period / 150
tran $&tmax $&tstop 0 $&tmax
let half = 0.5 * v(vdd)[0]
let tdelay = $settle * $period
meas tran ta_w8 when v(phi)=$&half rise=1 td=$&tdelay
meas tran tb_w8 when v(phi)=$&half rise=$last td=$&tdelay
let period = (tb_w8 - ta_w8) / $counted
let f_w8 = 1 / period / 1e6
echo f_w8_mhz = $&f_w8
set period = $&period

* input 1.1 V
alter vsrc dc = 1.1
let tdelay = $settle * $period
let tstop = tdelay + 1.5 * ($counted + 2) * $period
let tmax = $period / 150
tran $&tmax $&tstop 0 $&tmax
let half = 0.5 * v(vdd)[0]
let tdelay = $settle * $period
meas tran ta_max when v(phi)=$&half rise=1 td=$&tdelay
meas tran tb_max when v(phi)=$&half rise=$last td=$&tdelay
let period = (tb_max - ta_max) / $counted
let f_max = 1 / period / 1e6
echo f_max_mhz = $&f_max
set period = $&period

* input at the supply
let vinput = v(vdd)[0]
alter vsrc dc = $&vinput
let tdelay = $settle * $period
let tstop = tdelay + 1.5 * ($counted + 2) * $period
let tmax = $period / 150
tran $&tmax $&tstop 0 $&tmax
let half = 0.5 * v(vdd)[0]
let tdelay = $settle * $period
meas tran ta_vdd when v(phi)=$&half rise=1 td=$&tdelay
meas tran tb_vdd when v(phi)=$&half rise=$last td=$&tdelay
let period = (tb_vdd - ta_vdd) / $counted
let f_vdd = 1 / period / 1e6
echo f_vdd_mhz = $&f_vdd
set period = $&period
.endc
.end
