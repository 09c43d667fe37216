* ============================================================================
* filca_ring_stage.spice    Starved pseudo-differential ring stage
* ============================================================================
.subckt filca_ring_stage inp inn outp outn vr clear vss

* inverters
xpa       outp   inn    vr     vr     sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; wide, low density: little compression
xna       outp   inn    vss    vss    sky130_fd_pr__nfet_01v8      w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; regular threshold, lifts VR
xpb       outn   inp    vr     vr     sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   ; wide, low density: little compression
xnb       outn   inp    vss    vss    sky130_fd_pr__nfet_01v8      w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   ; regular threshold, lifts VR

* cross-coupled latch
xlpa      outp   outn   vr     vr     sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; breaks the p = n state
xlna      outp   outn   vss    vss    sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; weak, long: three wavefronts decay
xlpb      outn   outp   vr     vr     sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; breaks the p = n state
xlnb      outn   outp   vss    vss    sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; weak, long: three wavefronts decay

* start-up clear
* Clearing outn of two neighbouring stages leaves exactly one wavefront at
* the release, and the clear only fights starved pull-ups. The outp device is
* held off so both outputs carry the same load.
xclear    outn   clear  vss    vss    sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; beats the starved pull-up at the ceiling current
xclearoff outp   vss    vss    vss    sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; load match for outn

* wire loads
cw_outp outp vss 0.5f ; wire estimate
cw_outn outn vss 0.5f ; wire estimate
.ends filca_ring_stage
