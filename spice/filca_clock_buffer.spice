* ============================================================================
* filca_clock_buffer.spice  Sample clock inverter chain to four taps
* ============================================================================
.subckt filca_clock_buffer clk ckb0 ckb1 ckb2 ckb3 vdd vss

* first stage
xfp    ckn  clk  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; light load on the clock source
xfn    ckn  clk  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light load on the clock source

* shared stage
xsp    ck   ckn  vdd  vdd  sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3  ps=7.3  ; drives the four taps
xsn    ck   ckn  vss  vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives the four taps

* output taps
xop0   ckb0 ck   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; four samplers at fan-out 4
xon0   ckb0 ck   vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; four samplers at fan-out 4
xop1   ckb1 ck   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; four samplers at fan-out 4
xon1   ckb1 ck   vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; four samplers at fan-out 4
xop2   ckb2 ck   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; four samplers at fan-out 4
xon2   ckb2 ck   vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; four samplers at fan-out 4
xop3   ckb3 ck   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; four samplers at fan-out 4
xon3   ckb3 ck   vss  vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; four samplers at fan-out 4

* wire loads
cw_ckn  ckn  vss 1f ; wire estimate
cw_ck   ck   vss 4f ; wire estimate
cw_ckb0 ckb0 vss 2f ; wire estimate
cw_ckb1 ckb1 vss 2f ; wire estimate
cw_ckb2 ckb2 vss 2f ; wire estimate
cw_ckb3 ckb3 vss 2f ; wire estimate
.ends filca_clock_buffer
