* ============================================================================
* filca_reset_gate.spice    Core reset from RST_N and the watchdog
* ============================================================================
* core_n = rst_n and not restart
.subckt filca_reset_gate rst_n restart core_n vdd vss

* rst_n inverter
xip rst  rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; one nor gate
xin rst  rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* nor2
* The stacked pull-up releases every counter flip-flop and the clear buffer,
* about 50 um of gate, so it is four times the inverter's.
xnp1 mid    restart vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; stack of two
xnp2 core_n rst     mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; stack of two
xnn1 core_n restart vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xnn2 core_n rst     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* wire loads
cw_rst  rst    vss 1f ; wire estimate
cw_core core_n vss 5f ; runs along the counter
.ends filca_reset_gate
