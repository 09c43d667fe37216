* ============================================================================
* filca_ring.spice          Eight-stage ring with one twist
* ============================================================================
.subckt filca_ring p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vr clear vss

* stages, twist into stage 0
* clear is asserted during reset. Stages 0 and 1 take it, so the ring
* leaves reset with one wavefront and never from the state with p = n.
xstage0 n7  p7  p0 n0 vr clear vss filca_ring_stage
xstage1 p0  n0  p1 n1 vr clear vss filca_ring_stage
xstage2 p1  n1  p2 n2 vr vss   vss filca_ring_stage
xstage3 p2  n2  p3 n3 vr vss   vss filca_ring_stage
xstage4 p3  n3  p4 n4 vr vss   vss filca_ring_stage
xstage5 p4  n4  p5 n5 vr vss   vss filca_ring_stage
xstage6 p5  n5  p6 n6 vr vss   vss filca_ring_stage
xstage7 p6  n6  p7 n7 vr vss   vss filca_ring_stage

* wire loads
cw_p0 p0 vss 2f ; wire estimate
cw_p1 p1 vss 2f ; wire estimate
cw_p2 p2 vss 2f ; wire estimate
cw_p3 p3 vss 2f ; wire estimate
cw_p4 p4 vss 2f ; wire estimate
cw_p5 p5 vss 2f ; wire estimate
cw_p6 p6 vss 2f ; wire estimate
cw_p7 p7 vss 2f ; wire estimate
cw_n0 n0 vss 2f ; wire estimate
cw_n1 n1 vss 2f ; wire estimate
cw_n2 n2 vss 2f ; wire estimate
cw_n3 n3 vss 2f ; wire estimate
cw_n4 n4 vss 2f ; wire estimate
cw_n5 n5 vss 2f ; wire estimate
cw_n6 n6 vss 2f ; wire estimate
cw_n7 n7 vss 2f ; wire estimate
cw_vr vr vss 5f ; wire estimate
.ends filca_ring
