* ============================================================================
* filca_shifter_dummy.spice Level shifter input pair as a load
* ============================================================================
.subckt filca_shifter_dummy inp inn vdd vss

* input pair
* Drains sit on vss so the pair never draws current from vdd.
xina      vss    inp    vss    vss    sky130_fd_pr__nfet_01v8_lvt   w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   ; same as the level shifter input
xinb      vss    inn    vss    vss    sky130_fd_pr__nfet_01v8_lvt   w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   ; same as the level shifter input
.ends filca_shifter_dummy
