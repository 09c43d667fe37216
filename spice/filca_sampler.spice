* ============================================================================
* filca_sampler.spice       PMOS-input StrongARM latch with NOR hold latch
* ============================================================================
.subckt filca_sampler inp inn ckb q qb vdd vss

* tail switch
xtail  tail ckb vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; fully on at a vss gate, small drop against the pair

* input pair
xina   xa   inp tail vdd  sky130_fd_pr__pfet_01v8_lvt w=1.5  l=0.35 ad=0.435  as=0.435  pd=3.58 ps=3.58 ; lvt for headroom at vdd/2, area for offset
xinb   xb   inn tail vdd  sky130_fd_pr__pfet_01v8_lvt w=1.5  l=0.35 ad=0.435  as=0.435  pd=3.58 ps=3.58 ; lvt for headroom at vdd/2, area for offset

* cross-coupled latch
xlpa   oa   ob  xa   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; regeneration
xlpb   ob   oa  xb   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; regeneration
xlna   oa   ob  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, pulls the losing side down
xlnb   ob   oa  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, pulls the losing side down

* reset to ground
xrxa   xa   ckb vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, clears pair memory
xrxb   xb   ckb vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, clears pair memory
xroa   oa   ckb vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, outputs rest low
xrob   ob   ckb vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, outputs rest low

* NOR hold latch
* Both latch outputs rest low in reset, which a NOR latch holds through.
xqpa   qm   oa  vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; series pair against one nfet
xqpb   q    qb  qm   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; series pair against one nfet
xqna   q    oa  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xqnb   q    qb  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xbpa   qbm  ob  vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; series pair against one nfet
xbpb   qb   q   qbm  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; series pair against one nfet
xbna   qb   ob  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xbnb   qb   q   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* wire loads
cw_tail tail vss 0.5f ; wire estimate
cw_xa   xa   vss 0.5f ; wire estimate
cw_xb   xb   vss 0.5f ; wire estimate
cw_oa   oa   vss 1f   ; wire estimate
cw_ob   ob   vss 1f   ; wire estimate
cw_q    q    vss 2f   ; wire estimate
cw_qb   qb   vss 2f   ; wire estimate
.ends filca_sampler
