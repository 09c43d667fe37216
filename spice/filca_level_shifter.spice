* ============================================================================
* filca_level_shifter.spice Starved latch copying stage 0 to the rail
* ============================================================================
.subckt filca_level_shifter inp inn phi pbias vdd vss

* input pair
xina      outa   inp    vss    vss    sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; lvt, wins at the lowest ring rail
xinb      outb   inn    vss    vss    sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; lvt, wins at the lowest ring rail

* starved cross-coupled loads
* Each load has its own source, so the winning side pulls up from the rail
* while the losing side's source collapses.
xstarvea  taila  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=6     l=1    ad=1.74   as=1.74   pd=12.58  ps=12.58  ; one mirror unit, follows the ring current
xstarveb  tailb  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=6     l=1    ad=1.74   as=1.74   pd=12.58  ps=12.58  ; one mirror unit, follows the ring current
xloada    outa   outb   taila  vdd    sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; lvt, regenerates
xloadb    outb   outa   tailb  vdd    sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; lvt, regenerates

* output Schmitt trigger
* At the lowest ring current outa moves slowly, and the counter's own input
* inverters kicked a plain inverter's output back across their threshold, so
* one PHI edge clocked the steering network twice. The hysteresis holds PHI.
xoutp1    ptop   outa   vdd    vdd    sky130_fd_pr__pfet_01v8      w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94   ; stacked, twice the old inverter
xoutp2    phi    outa   ptop   vdd    sky130_fd_pr__pfet_01v8      w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94   ; stacked, twice the old inverter
xfbp      ptop   phi    vss    vdd    sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; minimum, sets the falling threshold
xoutn1    nbot   outa   vss    vss    sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; stacked, twice the old inverter
xoutn2    phi    outa   nbot   vss    sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; stacked, twice the old inverter
xfbn      nbot   phi    vdd    vss    sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; minimum, sets the rising threshold

* wire loads
cw_taila taila vss 1f  ; wire estimate
cw_tailb tailb vss 1f  ; wire estimate
cw_outa  outa  vss 1f  ; wire estimate
cw_outb  outb  vss 1f  ; wire estimate
cw_ptop  ptop  vss 0.5f ; wire estimate
cw_nbot  nbot  vss 0.5f ; wire estimate
cw_phi   phi   vss 2f  ; wire estimate
.ends filca_level_shifter
