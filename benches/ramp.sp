Filca ramp, whole circuit on transistors
* ============================================================================
* ramp.sp                   Eight-sample full-range ramp, whole circuit
* ============================================================================
.include "spice/filca.spice"
.include "benches/bench_drivers.spice"
.model filca_decoder_model d_cosim simulation="$ROOT/build/cosim/filca_decoder_cosim.so"

* ----------------------------------------------------------------------------
* Timeline
* ----------------------------------------------------------------------------
* CLK rises at 0.1 us + k us. RST_N is released at 0.4 us, 0.3 us into a
* CLK-high phase. The decoder leaves reset at the falling edge of 1.6 us,
* registers its first phase at 2.6 us and its first code at 3.6 us, so the
* eight codes registered from 3.6 to 10.6 us cover the samples of 2.1 to
* 10.1 us, over which VIN ramps from 0.5 to 1.1 V.
.param tstart=2.1u tstop=10.1u tend=10.7u

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}
vin    src    0 pwl(0 0.5 {tstart} 0.5 {tstop} 1.1 {tend} 1.1)
xrsrc  src    vin 0 sky130_fd_pr__res_high_po_0p35 l=9.2
iref   vbench iref 10u

vclk   clkraw 0 pulse(0 {vdd} 0.1u 0.2n 0.2n 0.5u 1u)
vrst   rstraw 0 pwl(0 0 0.4u 0 0.4002u {vdd})
xclk   clkraw clk   vbench 0 bench_driver
xrst   rstraw rst_n vbench 0 bench_driver

* ----------------------------------------------------------------------------
* Filca
* ----------------------------------------------------------------------------
xdut vdd 0 vin iref clk rst_n dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 filca

.save v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7)
.save v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6) v(xdut.n7)
.save v(vdd) v(clk) v(xdut.xsample.ckb0)
.save v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10)
.save v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5) v(xdut.s6) v(xdut.s7)
.save v(xdut.sb0) v(xdut.sb1) v(xdut.sb2) v(xdut.sb3) v(xdut.sb4) v(xdut.sb5) v(xdut.sb6) v(xdut.sb7)
.save v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.c5) v(xdut.c6) v(xdut.c7)
.save v(xdut.cb0) v(xdut.cb1) v(xdut.cb2) v(xdut.cb3) v(xdut.cb4) v(xdut.cb5) v(xdut.cb6) v(xdut.cb7)

.control
tran 0.2n 10.7u

* Stage differentials and codes
let d0 = v(xdut.p0) - v(xdut.n0)
let d1 = v(xdut.p1) - v(xdut.n1)
let d2 = v(xdut.p2) - v(xdut.n2)
let d3 = v(xdut.p3) - v(xdut.n3)
let d4 = v(xdut.p4) - v(xdut.n4)
let d5 = v(xdut.p5) - v(xdut.n5)
let d6 = v(xdut.p6) - v(xdut.n6)
let d7 = v(xdut.p7) - v(xdut.n7)
let half = v(vdd)[0] / 2
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10
  let code = code + weight * (v(dout$bit) gt half)
  let weight = 2 * weight
end
foreach k 0 1 2 3 4 5 6 7
  let g$k = v(xdut.g$k)
end
let ckb = v(xdut.xsample.ckb0)
let clk = v(clk)

* Smallest |q - qb| over the sixteen samplers
let separation = abs(v(xdut.s0) - v(xdut.sb0))
foreach k 1 2 3 4 5 6 7
  let pair = abs(v(xdut.s$k) - v(xdut.sb$k))
  let separation = (separation + pair - abs(separation - pair)) / 2
end
foreach k 0 1 2 3 4 5 6 7
  let pair = abs(v(xdut.c$k) - v(xdut.cb$k))
  let separation = (separation + pair - abs(separation - pair)) / 2
end

set filetype=binary
write ramp.raw d0 d1 d2 d3 d4 d5 d6 d7 g0 g1 g2 g3 g4 g5 g6 g7 code ckb clk separation
.endc
.end
