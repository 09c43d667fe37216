* ============================================================================
* filca.spice               Filca top level, analog core and decoder
* ============================================================================
.include "spice/filca_ring.spice"
.include "spice/filca_counter.spice"
.include "spice/filca_sampler_array.spice"

.subckt filca vdd vss vin iref clk rst_n
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10

* Core reset
* RST_N or a watchdog restart from the decoder clears the ring and resets
* the counter. The decoder itself is reset by RST_N alone.
xreset  rst_n restart core_n vdd vss                 filca_reset_gate
xclear  core_n clear vdd vss                         filca_reset_buffer

* V-to-I and ring
xvtoi   vin iref vr pbias vdd vss                    filca_vtoi
xring   p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vr clear vss filca_ring

* Reference phase and equal stage loads
xshift  p0 n0 phi pbias vdd vss                      filca_level_shifter
xdummy1 p1 n1 vdd vss                                filca_shifter_dummy
xdummy2 p2 n2 vdd vss                                filca_shifter_dummy
xdummy3 p3 n3 vdd vss                                filca_shifter_dummy
xdummy4 p4 n4 vdd vss                                filca_shifter_dummy
xdummy5 p5 n5 vdd vss                                filca_shifter_dummy
xdummy6 p6 n6 vdd vss                                filca_shifter_dummy
xdummy7 p7 n7 vdd vss                                filca_shifter_dummy

* Coarse counter
xcount  phi core_n g0 g1 g2 g3 g4 g5 g6 g7 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 vdd vss filca_counter

* Sampling register
xsample clk p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7
+ g0 g1 g2 g3 g4 g5 g6 g7 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7
+ s0 s1 s2 s3 s4 s5 s6 s7 c0 c1 c2 c3 c4 c5 c6 c7
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vdd vss filca_sampler_array

* Decoder
* The d_cosim vectors are listed most significant bit first. The model line
* (filca_decoder_model) is given by the bench, which knows the build folder.
abridge [clk rst_n s0 s1 s2 s3 s4 s5 s6 s7 c0 c1 c2 c3 c4 c5 c6 c7]
+ [dclk drst ds0 ds1 ds2 ds3 ds4 ds5 ds6 ds7 dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7] filca_logic_in
adecode [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0 drst dclk]
+ [drestart do10 do9 do8 do7 do6 do5 do4 do3 do2 do1 do0] filca_decoder_model
aout [do0 do1 do2 do3 do4 do5 do6 do7 do8 do9 do10 drestart]
+ [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 restart] filca_logic_out
.model filca_logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2}
.model filca_logic_out dac_bridge out_low=0 out_high={vdd}
.ends filca
