* counter front bench
* ============================================================================
* counter_front.sp          Drawn front's Gray sequence and delay
* ============================================================================
.param fring_mhz = 120
.param period    = {1u/fring_mhz}
.param release   = 50n
.param edges     = 264
.param start     = {release - period / 4 - floor((release - period / 4) / period) * period}
.param tstop     = {release + (edges + 2) * period / 2}

.include spice/filca_counter.spice

* The front is the block under test. G2 to G5 and the samplers are its loads
* and stay schematic, so the deck brings them itself.
.include spice/filca_tff.spice
.include spice/filca_sampler.spice

* supplies
vdd     vdd       0 {vdd}
vcount  vdd_count 0 {vdd}
vss     vss       0 0

* ring phase through two inverters
* PHI is high at the release, so its first edge falls and the end stage must absorb it.
vring   ring 0 pulse(0 {vdd} {start} 50p 50p {period / 2 - 50p} {period})
xdrv1_n ringb ring  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdrv1_p ringb ring  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xdrv2_n phi   ringb vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xdrv2_p phi   ringb vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
cw_phi  phi vss 2f

* reset
vreset  rst_n 0 pwl(0 0 {release} 0 {release + 200p} {vdd})

* counter
xdut phi rst_n g0 g1 g2 g3 g4 g5 g6 g7 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 vdd_count vss filca_counter

* samplers as loads, held in reset
xs0 g0 gb0 vdd q0 qb0 vdd vss filca_sampler
xs1 g1 gb1 vdd q1 qb1 vdd vss filca_sampler
xs2 g2 gb2 vdd q2 qb2 vdd vss filca_sampler
xs3 g3 gb3 vdd q3 qb3 vdd vss filca_sampler
xs4 g4 gb4 vdd q4 qb4 vdd vss filca_sampler
xs5 g5 gb5 vdd q5 qb5 vdd vss filca_sampler
xs6 g6 gb6 vdd q6 qb6 vdd vss filca_sampler
xs7 g7 gb7 vdd q7 qb7 vdd vss filca_sampler

* counter current over the counting run
.meas tran idd_avg avg i(vcount) from={release} to={tstop}
.meas tran idd_ua  param='-idd_avg * 1e6'

.tran 50p {tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save phi rst_n g0 g1 g2 g3 g4 g5 g6 g7 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 vcount#branch
run
wrdata counter_waves.txt phi rst_n g0 g1 g2 g3 g4 g5 g6 g7 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7

* quit keeps batch mode from running the transient a second time
quit
.endc
.end
