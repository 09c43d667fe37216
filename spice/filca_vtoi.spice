* ============================================================================
* filca_vtoi.spice          Degenerated V-to-I with bleed and ceiling
* ============================================================================
.subckt filca_vtoi vin iref vr pbias vdd vss

* reference and its copies
xnref     iref   iref   vss    vss    sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58  ; long, for matching of the small copies
xnbleed   pbias  iref   vss    vss    sky130_fd_pr__nfet_01v8      w=0.42  l=7    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; long channel, 0.13 to 0.29 uA over the corners
xnceil    vlim   iref   vss    vss    sky130_fd_pr__nfet_01v8      w=3.2   l=2    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; 4 uA into the ceiling diode

* input and degeneration
xin       pbias  vin    src    src    sky130_fd_pr__nfet_01v8_lvt  w=2     l=6    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; narrow, long: low current at 0.5 V on ff_hot
xrdeg     src    vss    vss    sky130_fd_pr__res_high_po    w=0.35  l=40   ; about 38 kOhm at tt

* mirror, diode and output copies
xpdiode   pbias  pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=5.625 l=1    ad=1.6313 as=1.6313 pd=11.83  ps=11.83  ; narrower than a unit, gain 3.2 covers the ring's clear loads
xpout0    vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=6     l=1    ad=1.74   as=1.74   pd=12.58  ps=12.58  ; three units: ITOP is three diode currents
xpout1    vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=6     l=1    ad=1.74   as=1.74   pd=12.58  ps=12.58  ; three units: ITOP is three diode currents
xpout2    vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=6     l=1    ad=1.74   as=1.74   pd=12.58  ps=12.58  ; three units: ITOP is three diode currents

* ceiling
xpceil    vlim   vlim   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; diode of the limiter
xplimit   top    vlim   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=24    l=1    ad=6.96   as=6.96   pd=48.58  ps=48.58  ; twelve diodes wide, caps the mirror near 48 uA

* wire loads
cw_src    src    vss 1f   ; wire estimate
cw_pbias  pbias  vss 4f   ; wire estimate
cw_top    top    vss 2f   ; wire estimate
cw_vlim   vlim   vss 1f   ; wire estimate
cw_vr     vr     vss 2f   ; wire estimate
.ends filca_vtoi
