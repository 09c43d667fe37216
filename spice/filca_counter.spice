* ============================================================================
* filca_counter.spice       Gray counter, front and bits G2 to G5
* ============================================================================
.subckt filca_counter phi rst_n g0 g1 g2 g3 g4 g5 g6 g7 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 vdd vss

* front
xfront phi rst_n g0 g1 g2 g3 g4 g5 g6 g7 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7
+      clk2 clk3 clk4 clk5 vdd vss filca_counter_front

* middle bits
xg2 clk2 rst_n g2 gb2 vdd vss g2_clkn g2_clkp g2_master_data g2_master_bar g2_master g2_slave_data filca_tff
xg3 clk3 rst_n g3 gb3 vdd vss g3_clkn g3_clkp g3_master_data g3_master_bar g3_master g3_slave_data filca_tff
xg4 clk4 rst_n g4 gb4 vdd vss g4_clkn g4_clkp g4_master_data g4_master_bar g4_master g4_slave_data filca_tff
xg5 clk5 rst_n g5 gb5 vdd vss g5_clkn g5_clkp g5_master_data g5_master_bar g5_master g5_slave_data filca_tff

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

* wire loads inside the middle bits
cw_g2_clkn         g2_clkn          vss 0.5f ; wire estimate
cw_g2_clkp         g2_clkp          vss 1f   ; wire estimate
cw_g2_master_data  g2_master_data   vss 0.5f ; wire estimate
cw_g2_master_bar   g2_master_bar    vss 0.5f ; wire estimate
cw_g2_master       g2_master        vss 1f   ; wire estimate
cw_g2_slave_data   g2_slave_data    vss 0.5f ; wire estimate
cw_g2_q            g2               vss 1f   ; wire estimate, the bit's own output
cw_g2_qb           gb2              vss 1f   ; wire estimate, the bit's own output
cw_g3_clkn         g3_clkn          vss 0.5f ; wire estimate
cw_g3_clkp         g3_clkp          vss 1f   ; wire estimate
cw_g3_master_data  g3_master_data   vss 0.5f ; wire estimate
cw_g3_master_bar   g3_master_bar    vss 0.5f ; wire estimate
cw_g3_master       g3_master        vss 1f   ; wire estimate
cw_g3_slave_data   g3_slave_data    vss 0.5f ; wire estimate
cw_g3_q            g3               vss 1f   ; wire estimate, the bit's own output
cw_g3_qb           gb3              vss 1f   ; wire estimate, the bit's own output
cw_g4_clkn         g4_clkn          vss 0.5f ; wire estimate
cw_g4_clkp         g4_clkp          vss 1f   ; wire estimate
cw_g4_master_data  g4_master_data   vss 0.5f ; wire estimate
cw_g4_master_bar   g4_master_bar    vss 0.5f ; wire estimate
cw_g4_master       g4_master        vss 1f   ; wire estimate
cw_g4_slave_data   g4_slave_data    vss 0.5f ; wire estimate
cw_g4_q            g4               vss 1f   ; wire estimate, the bit's own output
cw_g4_qb           gb4              vss 1f   ; wire estimate, the bit's own output
cw_g5_clkn         g5_clkn          vss 0.5f ; wire estimate
cw_g5_clkp         g5_clkp          vss 1f   ; wire estimate
cw_g5_master_data  g5_master_data   vss 0.5f ; wire estimate
cw_g5_master_bar   g5_master_bar    vss 0.5f ; wire estimate
cw_g5_master       g5_master        vss 1f   ; wire estimate
cw_g5_slave_data   g5_slave_data    vss 0.5f ; wire estimate
cw_g5_q            g5               vss 1f   ; wire estimate, the bit's own output
cw_g5_qb           gb5              vss 1f   ; wire estimate, the bit's own output
.ends filca_counter
