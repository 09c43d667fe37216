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
| lag | the table's circuit with VIN stepped from 0.77 to 0.83 V in 1 ns at 800 ns through the 10 kOhm source, 1 us after the step, samplers idle | first-order lag of the ring phase behind the step, fitted from 400 ns before it |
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
| input_lag | the lag run's time constant, applied to VIN before the table |

The lag run fits the phase from every stage crossing with a line before the step and, after it, the line
plus 16 df (t - T (1 - exp(-t/T))), t the time since the step, with T searched on a log grid and refined by
golden section. The model solves the same lag exactly over each of its 10 ns steps, with VIN taken as linear
between the stimulus's corners, and feeds the mean of the lagged input over the step to the table. A lag
of zero gives the model without it.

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

With the input lag in the model, `signoff sim signoff/filca.toml sndr --corner ss_cold` on commit 0868f56 gave
49.27 dB, HD2 -50.29 dBc and HD3 -56.24 dBc, with an input lag of 30.56 ns and table frequencies and
delays within 0.001 MHz and 0.001 ns of those above, so the lag moves the worst corner's SNDR by 0.01 dB. The block runs took 12.3
minutes. The sndr bench was not rerun at tt or ff_hot after the lag was added.

## 3. Agreement
The bench compares the codes registered at the falling CLK edges from 3.6 to 10.6 us, read 50 ns after each
edge as the ramp bench reads them. The transistor codes are those of the ramp bench at tt on commit 043f553 to
the code, and were the same in every attempt. Three models have been compared with them, as listed below.

| Attempt | Model | Run | code_rms_lsb | Worst code |
|---|---|---|---|---|
| 1 | idle table | scratch table of the sndr bench's block runs (note on the sampler clock load) | about 52 | 77 LSB |
| 2 | clock-corrected table | agreement bench, commit 59f1a77 | 3.588 | 7 LSB |
| 3 | clock-corrected table and input lag | agreement bench, commit 0868f56 | 2.000 | 4 LSB |

The codes of the two bench runs (`signoff sim signoff/filca.toml agreement --corner tt`) are given below.

| Edge (us) | 3.6 | 4.6 | 5.6 | 6.6 | 7.6 | 8.6 | 9.6 | 10.6 |
|---|---|---|---|---|---|---|---|---|
| transistors | 145 | 243 | 349 | 455 | 563 | 669 | 775 | 880 |
| model, attempt 2 | 152 | 248 | 351 | 458 | 565 | 671 | 777 | 882 |
| difference | +7 | +5 | +2 | +3 | +2 | +2 | +2 | +2 |
| model, attempt 3 | 149 | 245 | 348 | 454 | 562 | 667 | 774 | 878 |
| difference | +4 | +2 | -1 | -1 | -1 | -2 | -1 | -2 |

### 3.1 Without the lag
The second attempt missed the row model_agreement (at most 3 LSB). The model read high by about 2 LSB
wherever the ramp is fast against the circuit, and by 5 to 7 LSB over the two lowest samples. An offline
recomputation, not a bench figure, integrated the same clock-corrected table over each sample with the input
delayed. A delay of 20 ns took the six upper codes to within 0.7 LSB and the rms to 2.12 LSB, but left the
lowest code 5.4 LSB high, and that code needs about 85 ns. This pointed to a lag of the V-to-I and the ring's
rail behind the 75 mV/us ramp, longer at a low ring current, which the static model did not have. That run
took 13.4 minutes for the transistor ramp and 15.4 minutes for the block runs and model.

### 3.2 With the lag
The third attempt meets the row at 2.000 LSB rms, with the worst code 4 LSB high at 3.6 us. The lag is the lag
run's 32.39 ns at 0.8 V, measured on the blocks at the corner and never fitted to the ramp. The transistor
ramp took 12.7 minutes and the block runs and model 14.2 minutes, 26.8 minutes in all.

The six upper codes now read 1 to 2 LSB low and the lowest 4 LSB high, so a single lag is too long at the top
of the range and too short at the bottom. A scratch run of the lag deck at tt with the step moved to 0.52 to
0.58 V, not a bench figure, gave 62.7 ns (8.72 to 13.95 MHz), which agrees with the longer lag expected at a
low ring current. The lowest sample also lies between the table points at 0.5 and 0.575 V, where the curve
is convex, so linear interpolation reads it high. Neither a lag that follows the ring current nor a denser
table at the bottom of the range has been tried.

The step response is not exactly first order. After the fit, the phase trails it by up to 0.5 fine steps 20
to 60 ns after the step and leads it by about 0.05 fine steps later, so 32.39 ns is the first-order lag with
the same phase deficit (a line through the settled phase gives 33.9 ns on the same run). The ring has not
quite settled at 0.77 V when the step comes. Fitting from 200 or 600 ns before the step in place of 400 ns
gave 30.7 and 33.1 ns (offline, same run). The lag run's samplers are idle, while those of the ramp are
clocked, and the clock load's effect on the lag was not measured. At the sine's steepest slope (1.9 mV/us) a
lag of 32 ns moves the input by 0.06 mV.

## 4. Run time and what was not run
The bench times above were taken on a machine shared with other simulations (load 4 to 6 on 8 cores), not
an idle one. They exceed the plan's budget of about 5 minutes for the sndr bench, mostly in the idle table
(about 5.5 minutes at tt) and the clocked runs (about 6.3 minutes at tt, longest at 1.1 V, where the ring
makes 125 periods), and the brief's aim of about 6 minutes per corner is not met. The model itself takes
about a second, and the lag run about 36 s at tt (scratch run of its deck, same load). The agreement bench
ran at tt only, as its row asks, once for each model. No mismatch sample, no crossing of benches/sweeps.toml
and no second seed of the model was run. Neither bench has run in a clean-clone CI run. The rows sndr and
sndr_56 stand in signoff/pending. The row model_agreement was taken out of it once the third attempt met it.
