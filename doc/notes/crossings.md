# Crossings of process, supply, temperature and passives

## 1. Design

The locked corners pair each process with one supply, temperature and passive corner. ss_cold is ss at 1.5 V
and -20 C with resistors and capacitors high, and ff_hot is ff at 1.95 V and 85 C with them low. The specification's
ranges also allow the crossings below, which benches/sweeps.toml holds as corners outside CI.

| Crossing | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rc_nom | ss | 1.5 | -20 | typical |
| ff_hot_low_vdd | ff | 1.5 | 85 | low |
| ss_cold_rc_low | ss | 1.5 | -20 | low |
| ff_hot_rc_high | ff | 1.95 | 85 | high |

Each block's shortest bench runs at every crossing: vco (V-to-I, ring, shifter and sampler loads), sampler,
counter and startup. The counter front is drawn, so the counter and start-up benches simulate its extracted
netlist, marked (x) below. Every other block is simulated from its schematic.

## 2. Runs

Every figure in this note comes from `make crossings` on the circuit of commit 6871474, run in one pass on a
machine that another engineer's ngspice runs were sharing (load 2 to 6 on 8 cores). For each crossing C the
target runs the two commands below, with the results in build/crossings.

    signoff sim benches/sweeps.toml vco sampler counter --corner C -j 2
    FILCA_STARTUP_JOBS=2 signoff sim benches/sweeps.toml startup --corner C -j 1

The start-up bench runs two cases at once of its own, so it gets a call of its own to keep the machine to two
simulations at a time. The reference at the locked ss_cold corner comes from `signoff sim signoff/filca.toml
vco --corner ss_cold -j 1` on the same circuit, and it repeats the figures of the README's results
(section 3) exactly.

Run times, from the file times of each run folder, are given below in minutes. No bench came near 40 minutes.

| Bench | ss_cold_rc_nom | ff_hot_low_vdd | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|
| vco | 4.5 | 4.2 | 4.8 | 4.4 |
| sampler | 0.2 | 0.2 | 0.2 | 0.2 |
| counter (x) | 1.5 | 1.5 | 1.6 | 1.6 |
| startup, 24 cases (x) | 10.7 | 6.4 | 13.3 | 6.9 |
| crossing in all | 15.3 | 10.6 | 18.1 | 11.3 |

The whole target took 55 minutes. With -j 2 the sampler and counter benches run beside the vco bench, so a
crossing's deck time is that of the vco bench.

## 3. Results

Every row that these benches print is met at every crossing. The figures are given below against the rows of
signoff/filca.toml that judge them at the locked corners.

| Row | Limit | ss_cold_rc_nom | ff_hot_low_vdd | ss_cold_rc_low | ff_hot_rc_high | Status |
|---|---|---|---|---|---|---|
| vco_min_input (0.5 V) | 2 to 12 MHz | 3.560 MHz | 10.19 MHz | 3.571 MHz | 10.52 MHz | met |
| vco_max_input (1.1 V) | 50 to 120 MHz | 61.73 MHz | 61.09 MHz | 63.67 MHz | 59.22 MHz | met |
| sampler_decisions (own row) | 0 checks | 0 | 0 | 0 | 0 | met |
| counter_sequence (own row) (x) | 0 edges | 0 | 0 | 0 | 0 | met |
| startup (x) | at most 8 periods | 0.683 | 0.093 | 0.678 | 0.730 | met |
| power_up (own row) (x) | at most 8 periods | 0.645 | 0.091 | 0.645 | 0.730 | met |
| wave_decay (own row) (x) | at most 8 periods | 1.033 | 0.936 | 1.032 | 0.923 | met |

All 24 start-up cases settled at every crossing. The benches also print figures that no row judges, and those
are given below. The budgets for HD2 and HD3 are the plan's, and the 46 dB is the specification's limit of the
sndr row, which will judge the behavioural model and not this static estimate.

| Figure | Budget | ss_cold_rc_nom | ff_hot_low_vdd | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| f at VIN = VDD | under 128 MHz, above f at 1.1 V | 82.91 MHz | 86.07 MHz | 85.22 MHz | 105.45 MHz |
| HD2, 0.65 to 0.95 V | at most -50 dBc | -50.73 dBc | -60.68 dBc | -45.43 dBc | -52.76 dBc |
| HD3, 0.65 to 0.95 V | at most -56 dBc | -54.77 dBc | -62.85 dBc | -54.20 dBc | -66.13 dBc |
| SNDR from the static V-to-f curve | 46 dB (sndr row) | 49.29 dB | 58.61 dB | 44.89 dB | 52.57 dB |
| longest counter delay (x) | | 2.377 ns | 1.385 ns | 2.377 ns | 0.929 ns |
| counter supply current, 120 MHz (x) | | 30.29 uA | 31.51 uA | 30.29 uA | 43.47 uA |
| sampler decision delay | | 2279 ps | 1004 ps | 2275 ps | 656 ps |
| sampler clock skew | | 0.15 ps | 0.28 ps | 0.15 ps | 0.21 ps |

HD2 misses the plan's budget at ss_cold_rc_low, where the static SNDR estimate also falls below the sndr row's
46 dB. HD3 misses its budget at both ss crossings, by 1.2 and 1.8 dB against 0.6 dB at ss_cold (-55.43 dBc). The counter's
figures at the two ss crossings equal those at ss_cold, because the counter and its extracted front hold no
device with a passive corner.

## 4. Linearity at ss with low passives

### 4.1 Cause

The V-to-f curve's quadratic follows the degeneration resistor's corner. The input device's square law makes
ITOP expansive, and the ring's own compression is sized to cancel most of it, with the residual set at
ss_cold, where the resistor is high. A lower resistor degenerates the input device less, so ITOP expands more
while the ring, which holds no passive device, stays as it was. The residual is about 30 dB below either
term, so a small change of ITOP's curvature moves HD2 by many decibels. At ff the same cancellation goes the
other way, and ff_hot_rc_high turns compressive (-52.76 dBc), still within the budget.

The quadratic of the cubic fit against the linear term, with the vco bench at the three passive corners of ss,
-20 C and 1.5 V, is given below. The ITOP column comes from a direct ngspice run of the deck of
sizing/sweep_vtoi.py (rail held at 0.7 V) over the window in steps of 0.0375 V, with the kit's corner
sections of sizing/spice.py at ss, -20 C, 1.5 V and each passive corner. That run's script was not committed.

| Resistors and capacitors | Run | ITOP at 0.65 / 0.95 V | HD2 of ITOP | Quadratic of f (/V) | HD2 of f | HD3 of f |
|---|---|---|---|---|---|---|
| high (ss_cold) | reference run | 4.816 / 18.115 uA | -27.78 dBc | +0.0108 | -61.76 dBc | -55.43 dBc |
| typical | ss_cold_rc_nom | 4.886 / 18.683 uA | -27.20 dBc | +0.0385 | -50.73 dBc | -54.77 dBc |
| low | ss_cold_rc_low | 4.964 / 19.345 uA | -26.56 dBc | +0.0710 | -45.43 dBc | -54.20 dBc |

HD2 of ITOP moves by 1.2 dB from high to low resistors, and HD2 of f by 16.3 dB, which fits a residual left
after cancellation. The ff crossings give +0.0123 /V at 1.5 V with low passives and -0.0306 /V at 1.95 V with
high passives, so high resistors take ff to the compressive side.

### 4.2 Fix

None was made. The curvature balance is the V-to-I's design trade, which the frequency-plan note (section 4)
records with three attempts, and a resistor that tracks the input device, or a wider margin on the expansive
side at ss, would move every corner's HD2 and f at 0.5 V on ff_hot with it. That is a redesign of the V-to-I,
not a small change.

### 4.3 Rows that could judge it

Signoff can express the case in two ways. A [[corner]] ss_cold_rc_low in the locked filca.limits.toml would run
every row without listed corners there, the sndr row among them once the model exists. Outside CI, a [[spec]]
in benches/sweeps.toml on vco.hd2_dbc with a maximum of -50 dBc and corners = ["ss_cold_rc_low"], in the form
of the row vco_hd2_mismatch, would judge the plan's budget. Neither was added.
