* ============================================================================
* sampler.sp                Sampler array hold, delay and clock skew
* ============================================================================
.include spice/filca_sampler_array.spice

.param low=0.2 mid={vdd/2} half=0.01

* supplies
vdd    vdd    0 {vdd}
vdrive vdrive 0 {vdd}

* sample clock through a kit inverter
vpulse clkin 0 pulse({vdd} 0 0.5u 0.5n 0.5n 0.5u 1u)
xdp    clk clkin vdrive vdrive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn    clk clkin 0      0      sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inputs
* Every difference is 20 mV and changes sign 250 ns before each rising CLK
* edge after the first. Inputs 0 to 3 sit at 0.2 V, 4 to 7 at vdd/2. Each
* input comes through about 20 kOhm of kit poly, standing in for a starved
* ring node.
vp0   feed_p0   0 pwl(0 {low+half} 1.25u {low+half} 1.251u {low-half} 2.25u {low-half} 2.251u {low+half} 3.25u {low+half} 3.251u {low-half})
vn0   feed_n0   0 pwl(0 {low-half} 1.25u {low-half} 1.251u {low+half} 2.25u {low+half} 2.251u {low-half} 3.25u {low-half} 3.251u {low+half})
xrp0   feed_p0   p0 0 sky130_fd_pr__res_high_po_0p35 l=18.4
xrn0   feed_n0   n0 0 sky130_fd_pr__res_high_po_0p35 l=18.4
vp1   feed_p1   0 pwl(0 {low-half} 1.25u {low-half} 1.251u {low+half} 2.25u {low+half} 2.251u {low-half} 3.25u {low-half} 3.251u {low+half})
vn1   feed_n1   0 pwl(0 {low+half} 1.25u {low+half} 1.251u {low-half} 2.25u {low-half} 2.251u {low+half} 3.25u {low+half} 3.251u {low-half})
xrp1   feed_p1   p1 0 sky130_fd_pr__res_high_po_0p35 l=18.4
xrn1   feed_n1   n1 0 sky130_fd_pr__res_high_po_0p35 l=18.4
vp2   feed_p2   0 pwl(0 {low+half} 1.25u {low+half} 1.251u {low-half} 2.25u {low-half} 2.251u {low+half} 3.25u {low+half} 3.251u {low-half})
vn2   feed_n2   0 pwl(0 {low-half} 1.25u {low-half} 1.251u {low+half} 2.25u {low+half} 2.251u {low-half} 3.25u {low-half} 3.251u {low+half})
xrp2   feed_p2   p2 0 sky130_fd_pr__res_high_po_0p35 l=18.4
xrn2   feed_n2   n2 0 sky130_fd_pr__res_high_po_0p35 l=18.4
vp3   feed_p3   0 pwl(0 {low-half} 1.25u {low-half} 1.251u {low+half} 2.25u {low+half} 2.251u {low-half} 3.25u {low-half} 3.251u {low+half})
vn3   feed_n3   0 pwl(0 {low+half} 1.25u {low+half} 1.251u {low-half} 2.25u {low-half} 2.251u {low+half} 3.25u {low+half} 3.251u {low-half})
xrp3   feed_p3   p3 0 sky130_fd_pr__res_high_po_0p35 l=18.4
xrn3   feed_n3   n3 0 sky130_fd_pr__res_high_po_0p35 l=18.4
vp4   feed_p4   0 pwl(0 {mid+half} 1.25u {mid+half} 1.251u {mid-half} 2.25u {mid-half} 2.251u {mid+half} 3.25u {mid+half} 3.251u {mid-half})
vn4   feed_n4   0 pwl(0 {mid-half} 1.25u {mid-half} 1.251u {mid+half} 2.25u {mid+half} 2.251u {mid-half} 3.25u {mid-half} 3.251u {mid+half})
xrp4   feed_p4   p4 0 sky130_fd_pr__res_high_po_0p35 l=18.4
xrn4   feed_n4   n4 0 sky130_fd_pr__res_high_po_0p35 l=18.4
vp5   feed_p5   0 pwl(0 {mid-half} 1.25u {mid-half} 1.251u {mid+half} 2.25u {mid+half} 2.251u {mid-half} 3.25u {mid-half} 3.251u {mid+half})
vn5   feed_n5   0 pwl(0 {mid+half} 1.25u {mid+half} 1.251u {mid-half} 2.25u {mid-half} 2.251u {mid+half} 3.25u {mid+half} 3.251u {mid-half})
xrp5   feed_p5   p5 0 sky130_fd_pr__res_high_po_0p35 l=18.4
xrn5   feed_n5   n5 0 sky130_fd_pr__res_high_po_0p35 l=18.4
vp6   feed_p6   0 pwl(0 {mid+half} 1.25u {mid+half} 1.251u {mid-half} 2.25u {mid-half} 2.251u {mid+half} 3.25u {mid+half} 3.251u {mid-half})
vn6   feed_n6   0 pwl(0 {mid-half} 1.25u {mid-half} 1.251u {mid+half} 2.25u {mid+half} 2.251u {mid-half} 3.25u {mid-half} 3.251u {mid+half})
xrp6   feed_p6   p6 0 sky130_fd_pr__res_high_po_0p35 l=18.4
xrn6   feed_n6   n6 0 sky130_fd_pr__res_high_po_0p35 l=18.4
vp7   feed_p7   0 pwl(0 {mid-half} 1.25u {mid-half} 1.251u {mid+half} 2.25u {mid+half} 2.251u {mid-half} 3.25u {mid-half} 3.251u {mid+half})
vn7   feed_n7   0 pwl(0 {mid+half} 1.25u {mid+half} 1.251u {mid-half} 2.25u {mid-half} 2.251u {mid+half} 3.25u {mid+half} 3.251u {mid-half})
xrp7   feed_p7   p7 0 sky130_fd_pr__res_high_po_0p35 l=18.4
xrn7   feed_n7   n7 0 sky130_fd_pr__res_high_po_0p35 l=18.4
vg0   feed_g0   0 pwl(0 {low+half} 1.25u {low+half} 1.251u {low-half} 2.25u {low-half} 2.251u {low+half} 3.25u {low+half} 3.251u {low-half})
vgb0  feed_gb0  0 pwl(0 {low-half} 1.25u {low-half} 1.251u {low+half} 2.25u {low+half} 2.251u {low-half} 3.25u {low-half} 3.251u {low+half})
xrg0   feed_g0   g0 0 sky130_fd_pr__res_high_po_0p35 l=18.4
xrgb0  feed_gb0  gb0 0 sky130_fd_pr__res_high_po_0p35 l=18.4
vg1   feed_g1   0 pwl(0 {low-half} 1.25u {low-half} 1.251u {low+half} 2.25u {low+half} 2.251u {low-half} 3.25u {low-half} 3.251u {low+half})
vgb1  feed_gb1  0 pwl(0 {low+half} 1.25u {low+half} 1.251u {low-half} 2.25u {low-half} 2.251u {low+half} 3.25u {low+half} 3.251u {low-half})
xrg1   feed_g1   g1 0 sky130_fd_pr__res_high_po_0p35 l=18.4
xrgb1  feed_gb1  gb1 0 sky130_fd_pr__res_high_po_0p35 l=18.4
vg2   feed_g2   0 pwl(0 {low+half} 1.25u {low+half} 1.251u {low-half} 2.25u {low-half} 2.251u {low+half} 3.25u {low+half} 3.251u {low-half})
vgb2  feed_gb2  0 pwl(0 {low-half} 1.25u {low-half} 1.251u {low+half} 2.25u {low+half} 2.251u {low-half} 3.25u {low-half} 3.251u {low+half})
xrg2   feed_g2   g2 0 sky130_fd_pr__res_high_po_0p35 l=18.4
xrgb2  feed_gb2  gb2 0 sky130_fd_pr__res_high_po_0p35 l=18.4
vg3   feed_g3   0 pwl(0 {low-half} 1.25u {low-half} 1.251u {low+half} 2.25u {low+half} 2.251u {low-half} 3.25u {low-half} 3.251u {low+half})
vgb3  feed_gb3  0 pwl(0 {low+half} 1.25u {low+half} 1.251u {low-half} 2.25u {low-half} 2.251u {low+half} 3.25u {low+half} 3.251u {low-half})
xrg3   feed_g3   g3 0 sky130_fd_pr__res_high_po_0p35 l=18.4
xrgb3  feed_gb3  gb3 0 sky130_fd_pr__res_high_po_0p35 l=18.4
vg4   feed_g4   0 pwl(0 {mid+half} 1.25u {mid+half} 1.251u {mid-half} 2.25u {mid-half} 2.251u {mid+half} 3.25u {mid+half} 3.251u {mid-half})
vgb4  feed_gb4  0 pwl(0 {mid-half} 1.25u {mid-half} 1.251u {mid+half} 2.25u {mid+half} 2.251u {mid-half} 3.25u {mid-half} 3.251u {mid+half})
xrg4   feed_g4   g4 0 sky130_fd_pr__res_high_po_0p35 l=18.4
xrgb4  feed_gb4  gb4 0 sky130_fd_pr__res_high_po_0p35 l=18.4
vg5   feed_g5   0 pwl(0 {mid-half} 1.25u {mid-half} 1.251u {mid+half} 2.25u {mid+half} 2.251u {mid-half} 3.25u {mid-half} 3.251u {mid+half})
vgb5  feed_gb5  0 pwl(0 {mid+half} 1.25u {mid+half} 1.251u {mid-half} 2.25u {mid-half} 2.251u {mid+half} 3.25u {mid+half} 3.251u {mid-half})
xrg5   feed_g5   g5 0 sky130_fd_pr__res_high_po_0p35 l=18.4
xrgb5  feed_gb5  gb5 0 sky130_fd_pr__res_high_po_0p35 l=18.4
vg6   feed_g6   0 pwl(0 {mid+half} 1.25u {mid+half} 1.251u {mid-half} 2.25u {mid-half} 2.251u {mid+half} 3.25u {mid+half} 3.251u {mid-half})
vgb6  feed_gb6  0 pwl(0 {mid-half} 1.25u {mid-half} 1.251u {mid+half} 2.25u {mid+half} 2.251u {mid-half} 3.25u {mid-half} 3.251u {mid+half})
xrg6   feed_g6   g6 0 sky130_fd_pr__res_high_po_0p35 l=18.4
xrgb6  feed_gb6  gb6 0 sky130_fd_pr__res_high_po_0p35 l=18.4
vg7   feed_g7   0 pwl(0 {mid-half} 1.25u {mid-half} 1.251u {mid+half} 2.25u {mid+half} 2.251u {mid-half} 3.25u {mid-half} 3.251u {mid+half})
vgb7  feed_gb7  0 pwl(0 {mid+half} 1.25u {mid+half} 1.251u {mid-half} 2.25u {mid-half} 2.251u {mid+half} 3.25u {mid+half} 3.251u {mid-half})
xrg7   feed_g7   g7 0 sky130_fd_pr__res_high_po_0p35 l=18.4
xrgb7  feed_gb7  gb7 0 sky130_fd_pr__res_high_po_0p35 l=18.4

* samplers
xarray clk p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7
+ g0 g1 g2 g3 g4 g5 g6 g7 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7
+ s0 s1 s2 s3 s4 s5 s6 s7 c0 c1 c2 c3 c4 c5 c6 c7
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vdd 0 filca_sampler_array

* decoder inputs
cl_s0   s0   0 2f
cl_s1   s1   0 2f
cl_s2   s2   0 2f
cl_s3   s3   0 2f
cl_s4   s4   0 2f
cl_s5   s5   0 2f
cl_s6   s6   0 2f
cl_s7   s7   0 2f
cl_sb0  sb0  0 2f
cl_sb1  sb1  0 2f
cl_sb2  sb2  0 2f
cl_sb3  sb3  0 2f
cl_sb4  sb4  0 2f
cl_sb5  sb5  0 2f
cl_sb6  sb6  0 2f
cl_sb7  sb7  0 2f
cl_c0   c0   0 2f
cl_c1   c1   0 2f
cl_c2   c2   0 2f
cl_c3   c3   0 2f
cl_c4   c4   0 2f
cl_c5   c5   0 2f
cl_c6   c6   0 2f
cl_c7   c7   0 2f
cl_cb0  cb0  0 2f
cl_cb1  cb1  0 2f
cl_cb2  cb2  0 2f
cl_cb3  cb3  0 2f
cl_cb4  cb4  0 2f
cl_cb5  cb5  0 2f
cl_cb6  cb6  0 2f
cl_cb7  cb7  0 2f

* The latch turns a 20 mV difference into a full swing, so the default
* tolerances let the step control skip past the decision and resolve it the
* wrong way. Tighter ones are needed for a true result.
.options reltol=1e-4 trtol=1
.tran 1n 4.51u

.control
set num_threads=1
save clk xarray.ckb0 xarray.ckb1 xarray.ckb2 xarray.ckb3 p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7
+ g0 gb0 g1 gb1 g2 gb2 g3 gb3 g4 gb4 g5 gb5 g6 gb6 g7 gb7
+ s0 sb0 c0 cb0 s1 sb1 c1 cb1 s2 sb2 c2 cb2 s3 sb3 c3 cb3 s4 sb4 c4 cb4 s5 sb5 c5 cb5 s6 sb6 c6 cb6 s7 sb7 c7 cb7
run

* differences and taps
let dp0 = v(p0) - v(n0)
let dp1 = v(p1) - v(n1)
let dp2 = v(p2) - v(n2)
let dp3 = v(p3) - v(n3)
let dp4 = v(p4) - v(n4)
let dp5 = v(p5) - v(n5)
let dp6 = v(p6) - v(n6)
let dp7 = v(p7) - v(n7)
let dg0 = v(g0) - v(gb0)
let dg1 = v(g1) - v(gb1)
let dg2 = v(g2) - v(gb2)
let dg3 = v(g3) - v(gb3)
let dg4 = v(g4) - v(gb4)
let dg5 = v(g5) - v(gb5)
let dg6 = v(g6) - v(gb6)
let dg7 = v(g7) - v(gb7)
let ckb0 = v(xarray.ckb0)
let ckb1 = v(xarray.ckb1)
let ckb2 = v(xarray.ckb2)
let ckb3 = v(xarray.ckb3)

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata sampler_waves.txt clk ckb0 ckb1 ckb2 ckb3 dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7
+ dg0 dg1 dg2 dg3 dg4 dg5 dg6 dg7
+ s0 sb0 c0 cb0 s1 sb1 c1 cb1 s2 sb2 c2 cb2 s3 sb3 c3 cb3 s4 sb4 c4 cb4 s5 sb5 c5 cb5 s6 sb6 c6 cb6 s7 sb7 c7 cb7
.endc

.end
