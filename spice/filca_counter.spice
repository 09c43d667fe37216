* ============================================================================
* filca_counter.spice       Gray counter, front and bits G2 to G5
* ============================================================================
.subckt filca_counter phi rst_n g0 g1 g2 g3 g4 g5 g6 g7 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 vdd vss

* front
xfront phi rst_n g0 g1 g2 g3 g4 g5 g6 g7 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7
+      clk2 clk3 clk4 clk5 vdd vss filca_counter_front

* middle bits
xg2 clk2 rst_n g2 gb2 vdd vss filca_tff
xg3 clk3 rst_n g3 gb3 vdd vss filca_tff
xg4 clk4 rst_n g4 gb4 vdd vss filca_tff
xg5 clk5 rst_n g5 gb5 vdd vss filca_tff

* wire loads
cw_clk2 clk2 vss 2f ; wire estimate
cw_clk3 clk3 vss 2f ; wire estimate
cw_clk4 clk4 vss 2f ; wire estimate
cw_clk5 clk5 vss 2f ; wire estimate
cw_g2   g2   vss 3f ; wire estimate
cw_gb2  gb2  vss 3f ; wire estimate
cw_g3   g3   vss 3f ; wire estimate
cw_gb3  gb3  vss 3f ; wire estimate
cw_g4   g4   vss 3f ; wire estimate
cw_gb4  gb4  vss 3f ; wire estimate
cw_g5   g5   vss 3f ; wire estimate
cw_gb5  gb5  vss 3f ; wire estimate
.ends filca_counter
