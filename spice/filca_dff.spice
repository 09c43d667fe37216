* ============================================================================
* filca_dff.spice           Static D flip-flop with reset
* ============================================================================
* The inner nets are ports so that the level above carries their wire loads
* and a drawn parent keeps their names after extraction.
.subckt filca_dff clk d rst_n q qb vdd vss clkn clkp master_data master_bar master slave_data

* clock phases
xclkn_n         clkn         clk         vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice minimum for the drawn clkn wiring, the only gate on a steering branch
xclkn_p         clkn         clk         vdd          vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; ratio 2, rise within 1.3x fall at ss_cold
xclkp_n         clkp         clkn        vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice minimum for the drawn clkp wiring
xclkp_p         clkp         clkn        vdd          vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; ratio 2

* clock keeper
xkeeper         clk          clkn        vdd          vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long and weak, loses to one steering branch

* master, open while clk is high
xmaster_in_n    d            clkp        master_data  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice minimum for the drawn inner nets
xmaster_in_p    d            clkn        master_data  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice minimum for the drawn inner nets
xmaster_nand_na master_bar   master_data master_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the swept cell (clock to q 0.72 ns at ss_cold) for the drawn wiring
xmaster_nand_nb master_stack rst_n       vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the swept cell
xmaster_nand_pa master_bar   master_data vdd          vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; ratio 2
xmaster_nand_pb master_bar   rst_n       vdd          vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; ratio 2, clears the master during reset
xmaster_inv_n   master       master_bar  vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the swept cell
xmaster_inv_p   master       master_bar  vdd          vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; ratio 2
xmaster_hold_n  master       clkn        master_data  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice minimum for the drawn inner nets
xmaster_hold_p  master       clkp        master_data  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice minimum for the drawn inner nets

* slave, open while clk is low
xslave_in_n     master       clkn        slave_data   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice minimum for the drawn inner nets
xslave_in_p     master       clkp        slave_data   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice minimum for the drawn inner nets
xslave_nand_na  qb           slave_data  slave_stack  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the swept cell
xslave_nand_nb  slave_stack  rst_n       vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the swept cell
xslave_nand_pa  qb           slave_data  vdd          vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; ratio 2
xslave_nand_pb  qb           rst_n       vdd          vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; ratio 2, forces qb high during reset
xslave_inv_n    q            qb          vss          vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the swept cell
xslave_inv_p    q            qb          vdd          vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; ratio 2
xslave_hold_n   q            clkp        slave_data   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice minimum for the drawn inner nets
xslave_hold_p   q            clkn        slave_data   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice minimum for the drawn inner nets

.ends filca_dff
