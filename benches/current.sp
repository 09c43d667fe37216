Filca supply current, whole circuit at mid-scale
* ============================================================================
* current.sp                Supply current at 0.8 V input
* ============================================================================
.include "spice/filca.spice"
.include "benches/bench_drivers.spice"
.model filca_decoder_model d_cosim simulation="$ROOT/build/cosim/filca_decoder_cosim.so"

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------
* IREF and the bench drivers hang on vbench, so vdd carries the IP alone.
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}
vin    src    0 0.8
xrsrc  src    vin 0 sky130_fd_pr__res_high_po_0p35 l=9.2
iref   vbench iref 10u

vclk   clkraw 0 pulse(0 {vdd} 0.1u 0.2n 0.2n 0.5u 1u)
vrst   rstraw 0 pwl(0 0 0.4u 0 0.4002u {vdd})
xclk   clkraw clk   vbench 0 bench_driver
xrst   rstraw rst_n vbench 0 bench_driver

xdut vdd 0 vin iref clk rst_n dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 filca

.save i(vdd)

* ----------------------------------------------------------------------------
* Average over one sample period after start-up
* ----------------------------------------------------------------------------
.control
tran 0.2n 2.1u
meas tran iavg avg i(vdd) from=1.1u to=2.1u
let idd = -iavg * 1e6
echo "idd_ua = $&idd"
.endc
.end
