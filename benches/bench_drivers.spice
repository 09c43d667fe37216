* ============================================================================
* bench_drivers.spice       Testbench drivers with real edges
* ============================================================================
* Two kit inverters give a source the rise time and drive of a logic gate.
.subckt bench_driver in out vsup vss
xp1 mid in  vsup vsup sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xn1 mid in  vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xp2 out mid vsup vsup sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
xn2 out mid vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
.ends bench_driver
