# Model benches: sndr and agreement

SNDR is judged on the behavioural model, whose parameters come from block runs at the same corner inside the
same command bench. The sndr bench (benches/sndr.py) makes those runs at each corner and then converts a
-6 dBFS sine of 2014.16 Hz (33 cycles in 16384 samples, 0.8 V offset, 0.15 V amplitude) with the model at
1 MS/s. filca/sndr.py measures SNDR over 16384 codes after the first 64, in 10 kHz, with a four-term
Blackman-Harris window, DC left out and every harmonic counted as distortion. The agreement bench
(benches/agreement.py, tt only) runs the ramp bench's deck on transistors, makes the same block runs, runs the
model on the same ramp, and compares the eight codes. The block runs are shared code (benches/model_runs.py),
never shared results. Every block is simulated from its schematic, except the counter front, which is
simulated from its extracted netlist.

## 1. Block runs
Each bench makes the runs given below at its corner.

| Run | Circuit | Gives |
|---|---|---|
| table | V-to-I, ring, level shifter, dummies and idle samplers, one run per input, 12 periods settled and 16 counted, step 1/150 of a period, reltol 1e-4 | idle V-to-f table: 0.5 V, the vco bench's nine window points and 1.1 V for the sine, with 0.575 and 1.025 V added for the ramp |
| clocked | the same with the sampler array clocked at 1 MS/s through its clock buffer, at 0.5, 0.65, 0.8, 0.95 and 1.1 V | phase advance between the sampling instants at 1.1 and 2.1 us, whose ratio to the idle table is fitted by a quartic that scales every table point |
| counter | ring at 0.8 V, level shifter, counter seeded at count 60, samplers idle, about 36 periods | tau per toggling Gray bit (stage-0 crossing to the bit's crossing, mean over the run), the bits' worst 10-90% transition, and the stage-0 slope |
| V-to-I noise | V-to-I at 0.8 V into a stiff rail at the ring's mean VR, current read by a noiseless CCVS, .noise with Sparse 1.3 | input-referred rms from 61 Hz (the record's bin) to 10 kHz, and a check that both poly resistors make noise |
| stage noise | one ring stage at its switching point, at the same rail, loaded by the next stage, a dummy and a sampler | differential output rms up to 1/(2 Td), Td the stage delay |

The clocked run exists because the ring slows while the samplers evaluate (note on the sampler clock load).
The model's parameters follow from the runs as listed below.

| Parameter | Value |
|---|---|
| table_v, table_f | the clock-corrected table |
| tau | the counter run's mean delay for each bit |
| aperture_count | the larger of the count bits' transition and the sampler aperture of the counter_rate bench |
| aperture_phase | the sampler aperture of the counter_rate bench (0.35, 0.80 and 0.25 ns at tt, ss_cold and ff_hot) |
| jitter_kappa | stage noise over the stage-0 slope, times the square root of 16 f at 0.8 V, an estimate |
| noise_density | the input-referred rms over the band, spread evenly over it, an estimate |

ngspice makes no transient noise, so both noise parameters are estimates from .noise and are labelled so in
the benches' output. The stage's spectrum is cut at 1/(2 Td) because the kit's series resistances leave a flat
floor of about 0.3 nV/sqrt(Hz) above 10 GHz that would otherwise add a third to the rms.

## 2. SNDR
The figures below come from `signoff sim signoff/filca.toml sndr --corner CORNER` on commit 59f1a77, one
run at each corner with seed 1. Every frequency is in MHz, the model's (clocked) first and the idle table's
second.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sndr_db (row sndr, at least 46 dB, and sndr_56) | 57.73 | 49.28 | 55.33 |
| HD2 / HD3 of the codes | -64.51 / -58.98 dBc | -50.29 / -56.24 dBc | -55.94 / -64.39 dBc |
| f at 0.5 V | 6.7227 / 7.4097 | 3.2057 / 3.5497 | 9.8105 / 10.6849 |
| f at 0.8 V | 31.951 / 34.817 | 27.806 / 30.370 | 33.493 / 36.194 |
| f at 1.1 V | 58.398 / 63.300 | 55.448 / 60.072 | 57.862 / 62.287 |
| tau, G0 to G7 (ns) | 2.179, 1.691, 1.560, 1.594, 1.599, 1.552, 1.800, 1.820 | 3.600, 3.019, 2.763, 2.793, 2.790, 2.730, 3.202, 3.267 | 1.591, 1.164, 1.078, 1.081, 1.080, 1.034, 1.262, 1.276 |
| count bits' worst 10-90% transition | 0.222 ns | 0.299 ns | 0.211 ns |
| input noise in the band, estimate | 15.35 uV rms (154.0 nV/sqrt(Hz)) | 14.52 uV rms (145.7 nV/sqrt(Hz)) | 16.30 uV rms (163.5 nV/sqrt(Hz)) |
| stage noise, estimate | 0.964 mV rms | 0.818 mV rms | 1.309 mV rms |
| ring jitter after 1 us, estimate | 23.6 ps | 21.1 ps | 42.7 ps |
| bench time | 14.1 min | 13.0 min | 12.8 min |

The row sndr is met at every corner and the stretch row sndr_56 at tt alone. The idle table's frequencies
at 0.5 and 1.1 V match the vco bench's f_min and f_max (7.41 / 3.56 / 10.69 and 63.28 / 60.05 / 62.27 MHz in
the README's results) to 0.4%. The vco bench's static-curve estimate (59.15 / 54.37 / 60.41 dB) has neither
the clock load, noise nor jitter.

The clock load decides the worst corner. The clocked-to-idle ratio rises across the window by 0.0068,
0.0081 and 0.0048 at tt, ss_cold and ff_hot, which steepens the curve towards the top of the window and moves HD2. The vco bench's cubic fit
of the nine window points gives HD2 of -61.47 dBc at ss_cold on the idle table of this run and -50.35 dBc on
the model's table, so the model's -50.29 dBc is the static curve's, and the plan's HD2 budget of -50 dBc is
met by 0.3 dB. A parabola through the three window points alone in place of the quartic gave -50.34 dBc and
49.17 dB (offline, same runs), so the figure does not come from the fit. The vco bench, whose samplers are
idle, does not see this, and its HD2 figures read the idle ring.

## 3. Agreement
The figures below come from `signoff sim signoff/filca.toml agreement --corner tt` on commit 59f1a77. The
transistor ramp took 13.4 minutes and the block runs and model 15.4 minutes, 28.8 minutes in all. The codes
are those registered at the falling CLK edges from 3.6 to 10.6 us, read 50 ns after each edge as the ramp
bench reads them.

| Edge (us) | 3.6 | 4.6 | 5.6 | 6.6 | 7.6 | 8.6 | 9.6 | 10.6 |
|---|---|---|---|---|---|---|---|---|
| transistors | 145 | 243 | 349 | 455 | 563 | 669 | 775 | 880 |
| model | 152 | 248 | 351 | 458 | 565 | 671 | 777 | 882 |
| difference | +7 | +5 | +2 | +3 | +2 | +2 | +2 | +2 |

code_rms_lsb is 3.588 LSB, so the row model_agreement (at most 3 LSB) is missed, and the worst code is 7 LSB
off. The transistor codes are those of the ramp bench at tt on commit 043f553 to the code. The model reads
high by about 2 LSB wherever the ramp is fast against the circuit, and by 5 to 7 LSB over the two lowest
samples. An offline recomputation, not a bench figure, integrated the same clock-corrected table over each
sample with the input delayed. A delay of 20 ns took the six upper codes to within 0.7 LSB and the rms to
2.12 LSB, but left the lowest code 5.4 LSB high, and that code needs about 85 ns. This points to a lag of the
V-to-I and the ring's rail behind the 75 mV/us ramp, longer at a low ring current, which the static model
does not have. The lowest sample also lies between the table points at 0.5 and 0.575 V, where
the curve is convex, so linear interpolation reads it high. Neither a lag in the model nor a denser table at
the bottom of the range has been tried. At the sine's steepest slope (1.9 mV/us) the same lag moves the input
by under 0.2 mV.

## 4. Run time and what was not run
The bench times above were taken on a machine shared with other simulations (load 4 to 6 on 8 cores), not
an idle one. They exceed the plan's budget of about 5 minutes for the sndr bench, mostly in the idle table
(about 5.5 minutes at tt) and the clocked runs (about 6.3 minutes at tt, longest at 1.1 V, where the ring
makes 125 periods), and the brief's aim of about 6 minutes per corner is not met. The model itself takes
about a second. The agreement bench ran at tt only, as its row asks, and once. No mismatch sample, no
crossing of benches/sweeps.toml and no second seed of the model was run. Neither bench has run in a clean-clone CI run. The rows sndr, sndr_56 and
model_agreement stand in signoff/pending, which was not edited.
