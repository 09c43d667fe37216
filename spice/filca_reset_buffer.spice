* ============================================================================
* filca_reset_buffer.spice  Active-high clear from RST_N
* ============================================================================
.subckt filca_reset_buffer rst_n clear vdd vss
xp clear rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two clear gates and a wire
xn clear rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* wire loads
cw_clear clear vss 2f ; wire estimate
.ends filca_reset_buffer
