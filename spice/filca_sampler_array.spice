* ============================================================================
* filca_sampler_array.spice Sixteen samplers and their clock buffer
* ============================================================================
.subckt filca_sampler_array clk p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7
+ g0 g1 g2 g3 g4 g5 g6 g7 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7
+ s0 s1 s2 s3 s4 s5 s6 s7 c0 c1 c2 c3 c4 c5 c6 c7
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vdd vss

* clock
xclock clk ckb0 ckb1 ckb2 ckb3 vdd vss filca_clock_buffer

* ring phases
xphase0 p0 n0 ckb0 s0 sb0 vdd vss filca_sampler
xphase1 p1 n1 ckb0 s1 sb1 vdd vss filca_sampler
xphase2 p2 n2 ckb0 s2 sb2 vdd vss filca_sampler
xphase3 p3 n3 ckb0 s3 sb3 vdd vss filca_sampler
xphase4 p4 n4 ckb1 s4 sb4 vdd vss filca_sampler
xphase5 p5 n5 ckb1 s5 sb5 vdd vss filca_sampler
xphase6 p6 n6 ckb1 s6 sb6 vdd vss filca_sampler
xphase7 p7 n7 ckb1 s7 sb7 vdd vss filca_sampler

* counter bits
xcount0 g0 gb0 ckb2 c0 cb0 vdd vss filca_sampler
xcount1 g1 gb1 ckb2 c1 cb1 vdd vss filca_sampler
xcount2 g2 gb2 ckb2 c2 cb2 vdd vss filca_sampler
xcount3 g3 gb3 ckb2 c3 cb3 vdd vss filca_sampler
xcount4 g4 gb4 ckb3 c4 cb4 vdd vss filca_sampler
xcount5 g5 gb5 ckb3 c5 cb5 vdd vss filca_sampler
xcount6 g6 gb6 ckb3 c6 cb6 vdd vss filca_sampler
xcount7 g7 gb7 ckb3 c7 cb7 vdd vss filca_sampler

* wire loads
cw_ckb0 ckb0 vss 6f ; wire estimate
cw_ckb1 ckb1 vss 6f ; wire estimate
cw_ckb2 ckb2 vss 6f ; wire estimate
cw_ckb3 ckb3 vss 6f ; wire estimate
cw_p0  p0  vss 1f ; wire estimate
cw_p1  p1  vss 1f ; wire estimate
cw_p2  p2  vss 1f ; wire estimate
cw_p3  p3  vss 1f ; wire estimate
cw_p4  p4  vss 1f ; wire estimate
cw_p5  p5  vss 1f ; wire estimate
cw_p6  p6  vss 1f ; wire estimate
cw_p7  p7  vss 1f ; wire estimate
cw_n0  n0  vss 1f ; wire estimate
cw_n1  n1  vss 1f ; wire estimate
cw_n2  n2  vss 1f ; wire estimate
cw_n3  n3  vss 1f ; wire estimate
cw_n4  n4  vss 1f ; wire estimate
cw_n5  n5  vss 1f ; wire estimate
cw_n6  n6  vss 1f ; wire estimate
cw_n7  n7  vss 1f ; wire estimate
cw_g0  g0  vss 1f ; wire estimate
cw_g1  g1  vss 1f ; wire estimate
cw_g2  g2  vss 1f ; wire estimate
cw_g3  g3  vss 1f ; wire estimate
cw_g4  g4  vss 1f ; wire estimate
cw_g5  g5  vss 1f ; wire estimate
cw_g6  g6  vss 1f ; wire estimate
cw_g7  g7  vss 1f ; wire estimate
cw_gb0 gb0 vss 1f ; wire estimate
cw_gb1 gb1 vss 1f ; wire estimate
cw_gb2 gb2 vss 1f ; wire estimate
cw_gb3 gb3 vss 1f ; wire estimate
cw_gb4 gb4 vss 1f ; wire estimate
cw_gb5 gb5 vss 1f ; wire estimate
cw_gb6 gb6 vss 1f ; wire estimate
cw_gb7 gb7 vss 1f ; wire estimate
cw_s0  s0  vss 3f ; wire estimate
cw_s1  s1  vss 3f ; wire estimate
cw_s2  s2  vss 3f ; wire estimate
cw_s3  s3  vss 3f ; wire estimate
cw_s4  s4  vss 3f ; wire estimate
cw_s5  s5  vss 3f ; wire estimate
cw_s6  s6  vss 3f ; wire estimate
cw_s7  s7  vss 3f ; wire estimate
cw_sb0 sb0 vss 3f ; wire estimate
cw_sb1 sb1 vss 3f ; wire estimate
cw_sb2 sb2 vss 3f ; wire estimate
cw_sb3 sb3 vss 3f ; wire estimate
cw_sb4 sb4 vss 3f ; wire estimate
cw_sb5 sb5 vss 3f ; wire estimate
cw_sb6 sb6 vss 3f ; wire estimate
cw_sb7 sb7 vss 3f ; wire estimate
cw_c0  c0  vss 3f ; wire estimate
cw_c1  c1  vss 3f ; wire estimate
cw_c2  c2  vss 3f ; wire estimate
cw_c3  c3  vss 3f ; wire estimate
cw_c4  c4  vss 3f ; wire estimate
cw_c5  c5  vss 3f ; wire estimate
cw_c6  c6  vss 3f ; wire estimate
cw_c7  c7  vss 3f ; wire estimate
cw_cb0 cb0 vss 3f ; wire estimate
cw_cb1 cb1 vss 3f ; wire estimate
cw_cb2 cb2 vss 3f ; wire estimate
cw_cb3 cb3 vss 3f ; wire estimate
cw_cb4 cb4 vss 3f ; wire estimate
cw_cb5 cb5 vss 3f ; wire estimate
cw_cb6 cb6 vss 3f ; wire estimate
cw_cb7 cb7 vss 3f ; wire estimate
.ends filca_sampler_array
