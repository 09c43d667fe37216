* PHI edges at the lowest input
* ============================================================================
* phi.sp                    Level shifter edges at 0.45 V in
* ============================================================================
.param vin_level = 0.45
.param release   = 10n

.include spice/filca_ring.spice
.include spice/filca_counter.spice
.include benches/bench_drivers.spice

* supplies, input and reference
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}
vin    src    0 {vin_level}
xrsrc  src    vin 0 sky130_fd_pr__res_high_po_0p35 l=9.2
iref   vbench iref 10u

* reset
vrst   rstraw 0 pwl(0 0 {release} 0 {release + 0.2n} {vdd})
xrst   rstraw rst_n vbench 0 bench_driver

* ring, level shifter and counter
xvtoi   vin iref vr pbias vdd 0 filca_vtoi
xclear  rst_n clear vdd 0 filca_reset_buffer
xring   p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vr clear 0 filca_ring
xshift  p0 n0 phi pbias vdd 0 filca_level_shifter
xdummy1 p1 n1 vdd 0 filca_shifter_dummy
xdummy2 p2 n2 vdd 0 filca_shifter_dummy
xdummy3 p3 n3 vdd 0 filca_shifter_dummy
xdummy4 p4 n4 vdd 0 filca_shifter_dummy
xdummy5 p5 n5 vdd 0 filca_shifter_dummy
xdummy6 p6 n6 vdd 0 filca_shifter_dummy
xdummy7 p7 n7 vdd 0 filca_shifter_dummy
xcount  phi rst_n g0 g1 g2 g3 g4 g5 g6 g7 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 vdd 0 filca_counter

* sampler input devices as ring loads
xsp0 0 p0 0 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsn0 0 n0 0 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsp1 0 p1 0 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsn1 0 n1 0 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsp2 0 p2 0 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsn2 0 n2 0 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsp3 0 p3 0 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsn3 0 n3 0 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsp4 0 p4 0 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsn4 0 n4 0 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsp5 0 p5 0 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsn5 0 n5 0 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsp6 0 p6 0 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsn6 0 n6 0 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsp7 0 p7 0 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsn7 0 n7 0 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

.control
set num_threads=1
save p0 n0 phi g0 g1 g2 g3 g4 g5 g6 g7
tran 0.5n 1.5u
let d0 = v(p0) - v(n0)
let phi = v(phi)
let g0 = v(g0)
let g1 = v(g1)
let g2 = v(g2)
let g3 = v(g3)
let g4 = v(g4)
let g5 = v(g5)
let g6 = v(g6)
let g7 = v(g7)
set filetype=binary
write phi.raw d0 phi g0 g1 g2 g3 g4 g5 g6 g7
quit
.endc
.end
