* ============================================================================
* filca_level_shifter.spice Starved latch copying stage 0 to the rail
* ============================================================================
.subckt filca_level_shifter inp inn phi pbias vdd vss

* input pair
xina      outa   inp    vss    vss    sky130_fd_pr__nfet_01v8_lvt   w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   ; lvt, beats half a unit at the lowest rail
xinb      outb   inn    vss    vss    sky130_fd_pr__nfet_01v8_lvt   w=2.5   l=0.15 ad=0.725  as=0.725  pd=5.58   ps=5.58   ; lvt, beats half a unit at the lowest rail

* starved cross-coupled loads
* Each load has its own source, so the winning side pulls up from the rail
* while the losing side's source collapses. A quarter unit keeps the contest
* at 0.45 V in easy at every corner and lets outa fall sooner.
xstarvea  taila  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt   w=1.5   l=1    ad=0.435  as=0.435  pd=3.58   ps=3.58   ; quarter of a mirror unit
xstarveb  tailb  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt   w=1.5   l=1    ad=0.435  as=0.435  pd=3.58   ps=3.58   ; quarter of a mirror unit
xloada    outa   outb   taila  vdd    sky130_fd_pr__pfet_01v8_lvt   w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; lvt, narrow, light gate on the other side
xloadb    outb   outa   tailb  vdd    sky130_fd_pr__pfet_01v8_lvt   w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; lvt, narrow, light gate on the other side

* starved boost
* Each rising side gets two more mirror units once the other side has fallen,
* until the latch below records that it has risen. Once both sides have
* settled one device of each boost is off, so the contest at the lowest rail is
* against the quarter unit alone. The feeds are on pbias, not vdd, because a
* boost from vdd glitched PHI at ff_hot.
xfeeda    feeda  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt   w=12    l=1    ad=3.48   as=3.48   pd=24.58  ps=24.58  ; two mirror units
xfeedb    feedb  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt   w=12    l=1    ad=3.48   as=3.48   pd=24.58  ps=24.58  ; two mirror units
xboosta1  boosta outb   feeda  vdd    sky130_fd_pr__pfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; on once outb has fallen
xboosta2  outa   wona   boosta vdd    sky130_fd_pr__pfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; off once outa is sensed
xboostb1  boostb outa   feedb  vdd    sky130_fd_pr__pfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; on once outa has fallen
xboostb2  outb   wonb   boostb vdd    sky130_fd_pr__pfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; off once PHI has risen

* outa sensor
* Its threshold (1.18 V at ff_hot, 0.71 V at ss_cold) lies above the mid-rail
* level of a slow crossing near VR, so such a crossing never arms the boost of
* outb. The boost still pushes the held-low outb to about 0.2 V for a while
* after arming, until outa nears VDD (design review DR-13). PHI, through the
* Schmitt below, stands for outb.
xsenseap  lowa   outa   vdd    vdd    sky130_fd_pr__pfet_01v8       w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94   ; wide, raises the threshold
xsensean  lowa   outa   vss    vss    sky130_fd_pr__nfet_01v8       w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; long, raises the threshold

* set-reset latch
* It records whether outa or PHI rose last. The boost of outb is armed once
* outa has risen and runs until PHI follows outb, and the boost of outa is armed
* once PHI has risen and runs until outa is sensed. While both sides sit near
* mid-rail, at a slow crossing near VR at ff_hot, outa is not sensed, so that
* crossing cannot arm the boost of outb.
xwonap1   wona   lowa   vdd    vdd    sky130_fd_pr__pfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xwonap2   wona   wonb   vdd    vdd    sky130_fd_pr__pfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xwonan1   wona   lowa   stacka vss    sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; doubled for the stack
xwonan2   stacka wonb   vss    vss    sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; doubled for the stack
xwonbp1   wonb   phib   vdd    vdd    sky130_fd_pr__pfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xwonbp2   wonb   wona   vdd    vdd    sky130_fd_pr__pfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xwonbn1   wonb   phib   stackb vss    sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; doubled for the stack
xwonbn2   stackb wona   vss    vss    sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; doubled for the stack

* output Schmitt trigger on outb
* PHI follows the falling side, the quicker one. The hysteresis holds PHI
* against the counter's kickback (see the note on the double PHI edge).
xoutp1    ptop   outb   vdd    vdd    sky130_fd_pr__pfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; half the old stack
xoutp2    phib   outb   ptop   vdd    sky130_fd_pr__pfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; half the old stack
xfbp      ptop   phib   vss    vdd    sky130_fd_pr__pfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; minimum, sets the falling threshold
xoutn1    nbot   outb   vss    vss    sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; half the old stack
xoutn2    phib   outb   nbot   vss    sky130_fd_pr__nfet_01v8       w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; half the old stack
xfbn      nbot   phib   vdd    vss    sky130_fd_pr__nfet_01v8       w=0.42  l=0.3  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; long, sets the rising threshold

* output driver
xdrivep   phi    phib   vdd    vdd    sky130_fd_pr__pfet_01v8       w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94   ; twice the old inverter, restores polarity
xdriven   phi    phib   vss    vss    sky130_fd_pr__nfet_01v8       w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; twice the old inverter

* wire loads
cw_taila  taila  vss 1f   ; wire estimate
cw_tailb  tailb  vss 1f   ; wire estimate
cw_outa   outa   vss 1f   ; wire estimate
cw_outb   outb   vss 1f   ; wire estimate
cw_feeda  feeda  vss 0.5f ; wire estimate
cw_feedb  feedb  vss 0.5f ; wire estimate
cw_boosta boosta vss 0.5f ; wire estimate
cw_boostb boostb vss 0.5f ; wire estimate
cw_lowa   lowa   vss 0.5f ; wire estimate
cw_stacka stacka vss 0.5f ; wire estimate
cw_stackb stackb vss 0.5f ; wire estimate
cw_wona   wona   vss 0.5f ; wire estimate
cw_wonb   wonb   vss 0.5f ; wire estimate
cw_ptop   ptop   vss 0.5f ; wire estimate
cw_nbot   nbot   vss 0.5f ; wire estimate
cw_phib   phib   vss 1f   ; wire estimate
cw_phi    phi    vss 2f   ; wire estimate
.ends filca_level_shifter
