* ============================================================================
* filca_vtoi.spice          Degenerated V-to-I with bleed and ceiling
* ============================================================================
.subckt filca_vtoi vin iref vr pbias vdd vss

* reference and its copies
xnref     iref   iref   vss    vss    sky130_fd_pr__nfet_01v8      w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58  ; long, for matching of the small copies
xnbleed0  pbias  iref   bleed  vss    sky130_fd_pr__nfet_01v8      w=0.42  l=9    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; two in series, long channel, keeps the ring running near cut-off
xnbleed1  bleed  iref   vss    vss    sky130_fd_pr__nfet_01v8      w=0.42  l=9    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; split: one 20 um device fails under mismatch
xnceil    vlim   iref   vss    vss    sky130_fd_pr__nfet_01v8      w=3.2   l=2    ad=0.928  as=0.928  pd=6.98   ps=6.98   ; 4 uA into the ceiling diode

* input and degeneration
* The input device sits in its own p-well inside a deep n-well, so its body
* can follow its source. The well's junction to the deep n-well loads src,
* and a MIM capacitor of the same value stands for it (see size_vtoi.py).
xin       pbias  vin    src    src    sky130_fd_pr__nfet_01v8_lvt  w=6     l=20   ad=1.74   as=1.74   pd=12.58  ps=12.58  ; isolated p-well in deep n-well, body on source
xwell     vdd    src    sky130_fd_pr__cap_mim_m3_1   w=5.9   l=5.9  ; stands for the p-well to deep n-well junction
xrdeg     src    vss    vss    sky130_fd_pr__res_high_po    w=0.35  l=11   ; about 10 kOhm at tt

* mirror, diode and output copies
* Forty-eight narrow, long copies over a wide, long diode. The kit gives
* narrow pfet_01v8_lvt a lower threshold, most at low VSG and cold, so the
* gain falls across the window and offsets the input device's cubic.
* Set the gain by the diode, not by the number of copies. The diode scales
* the level shifter's starve devices with the ring, and a ring fed harder
* than its shifter lets PHI run freely in a held P = N stall at ss.
xpdiode   pbias  pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=13    l=2    ad=3.77   as=3.77   pd=26.58  ps=26.58  ; wide and long, so its threshold sits above the copies'
xpout0    vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout1    vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout2    vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout3    vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout4    vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout5    vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout6    vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout7    vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout8    vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout9    vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout10   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout11   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout12   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout13   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout14   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout15   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout16   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout17   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout18   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout19   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout20   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout21   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout22   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout23   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout24   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout25   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout26   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout27   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout28   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout29   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout30   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout31   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout32   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout33   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout34   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout35   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout36   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout37   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout38   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout39   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout40   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout41   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout42   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout43   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout44   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout45   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout46   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78
xpout47   vr     pbias  top    top    sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=2    ad=0.174  as=0.174  pd=1.78   ps=1.78

* ceiling
xpceil    vlim   vlim   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=2     l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   ; diode of the limiter
xplimit   top    vlim   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=60    l=1    ad=17.4   as=17.4   pd=120.58 ps=120.58 ; thirty diodes wide, stays above ITOP up to VDD

* wire loads
cw_src    src    vss 1f   ; wire estimate
cw_pbias  pbias  vss 8f   ; wire estimate, long copy row
cw_top    top    vss 4f   ; wire estimate, long copy row
cw_vlim   vlim   vss 1f   ; wire estimate
cw_vr     vr     vss 4f   ; wire estimate, long copy row
.ends filca_vtoi
