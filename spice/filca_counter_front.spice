* ============================================================================
* filca_counter_front.spice Steering network, G0, G1 and Johnson end stage
* ============================================================================
.subckt filca_counter_front phi rst_n g0 g1 g2 g3 g4 g5 g6 g7 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 clk2 clk3 clk4 clk5 vdd vss

* phase buffers
xphib_n      phib      phi  vss       vss sky130_fd_pr__nfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  ; geometric step to the doubled pulse driver
xphib_p      phib      phi  vdd       vdd sky130_fd_pr__pfet_01v8     w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; ratio 2
xpulse_n     pulse     phib vss       vss sky130_fd_pr__nfet_01v8     w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3  ps=7.3  ; twice the swept driver, for the doubled chain and the drawn tails
xpulse_p     pulse     phib vdd       vdd sky130_fd_pr__pfet_01v8     w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 ; ratio 2, recharges the tails
xclk0_n      clk0      phi  vss       vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice minimum, for the doubled G0 and its drawn clk0 wiring
xclk0_p      clk0      phi  vdd       vdd sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; ratio 2

* steering pairs
xsteer0_hit  branch1_1 g0   pulse     vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; lvt, six in series within 0.25 ns at ss_cold, doubled for the drawn clk branches
xsteer0_pass tail1     gb0  pulse     vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; lvt, matches its pair
xsteer1_hit  branch2_1 g1   tail1     vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; lvt, six in series within 0.25 ns at ss_cold, doubled for the drawn clk branches
xsteer1_pass tail2     gb1  tail1     vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; lvt, matches its pair
xsteer2_hit  branch3_1 g2   tail2     vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; lvt, six in series within 0.25 ns at ss_cold, doubled for the drawn clk branches
xsteer2_pass tail3     gb2  tail2     vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; lvt, matches its pair
xsteer3_hit  branch4_1 g3   tail3     vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; lvt, six in series within 0.25 ns at ss_cold, doubled for the drawn clk branches
xsteer3_pass tail4     gb3  tail3     vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; lvt, matches its pair
xsteer4_hit  branch5_1 g4   tail4     vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; lvt, six in series within 0.25 ns at ss_cold, doubled for the drawn clk branches
xsteer4_pass tail5     gb4  tail4     vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; lvt, matches its pair
xsteer5_hit  branch6_1 g5   tail5     vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; lvt, six in series within 0.25 ns at ss_cold, doubled for the drawn clk branches
xsteer5_pass branch7_1 gb5  tail5     vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; lvt, matches its pair

* branch equalisers
* The last device of every branch is gated by phib, which leads the pulse by
* one inverter either way. A rising pulse then never reaches a clk line that
* the last falling edge left low, and a partial rise there had clocked G1.
xequal1_1    branch1_2 vdd  branch1_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; pads a short branch to six in series
xequal1_2    branch1_3 vdd  branch1_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; pads a short branch to six in series
xequal1_3    branch1_4 vdd  branch1_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; pads a short branch to six in series
xequal1_4    branch1_5 vdd  branch1_4 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; pads a short branch to six in series
xequal1_5    clk1      phib branch1_5 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; gated by phib, shuts before the pulse rises
xequal2_1    branch2_2 vdd  branch2_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; pads a short branch to six in series
xequal2_2    branch2_3 vdd  branch2_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; pads a short branch to six in series
xequal2_3    branch2_4 vdd  branch2_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; pads a short branch to six in series
xequal2_4    clk2      phib branch2_4 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; gated by phib, shuts before the pulse rises
xequal3_1    branch3_2 vdd  branch3_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; pads a short branch to six in series
xequal3_2    branch3_3 vdd  branch3_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; pads a short branch to six in series
xequal3_3    clk3      phib branch3_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; gated by phib, shuts before the pulse rises
xequal4_1    branch4_2 vdd  branch4_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; pads a short branch to six in series
xequal4_2    clk4      phib branch4_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; gated by phib, shuts before the pulse rises
xequal5_1    clk5      phib branch5_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; gated by phib, shuts before the pulse rises

* end-stage gates
xgate6       clk6      phib branch6_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; gated by phib, shuts before the pulse rises
xgate7       clk7      phib branch7_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; gated by phib, shuts before the pulse rises

* branch resets
xreset1      clk1      g0   vdd       vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, restores clk1 while G0 is low
xreset2      clk2      gb0  vdd       vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, restores while G0 is high
xreset3      clk3      gb0  vdd       vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, restores while G0 is high
xreset4      clk4      gb0  vdd       vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, restores while G0 is high
xreset5      clk5      gb0  vdd       vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, restores while G0 is high
xreset6      clk6      gb0  vdd       vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, restores while G0 is high
xreset7      clk7      gb0  vdd       vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, restores while G0 is high

* flip-flops
xg0 clk0 rst_n    g0 gb0 vdd vss g0_clkn g0_clkp g0_master_data g0_master_bar g0_master g0_slave_data filca_tff
xg1 clk1 rst_n    g1 gb1 vdd vss g1_clkn g1_clkp g1_master_data g1_master_bar g1_master g1_slave_data filca_tff

* Johnson end stage
xg6 clk6 gb7 rst_n g6 gb6 vdd vss g6_clkn g6_clkp g6_master_data g6_master_bar g6_master g6_slave_data filca_dff
xg7 clk7 g6  rst_n g7 gb7 vdd vss g7_clkn g7_clkp g7_master_data g7_master_bar g7_master g7_slave_data filca_dff

.ends filca_counter_front
