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

Every figure in this note comes from `make crossings` on the circuit of commit 7abc95c (the doubled counter
front and the level shifter's boost latch), run in one pass while two other ngspice runs shared the 8 cores. For each crossing C the
target runs the two commands below, with the results in build/crossings.

    signoff sim benches/sweeps.toml vco sampler counter --corner C -j 2
    FILCA_STARTUP_JOBS=2 signoff sim benches/sweeps.toml startup --corner C -j 1

The start-up bench runs two cases at once of its own, so it gets a call of its own to keep the machine to two
simulations at a time. The reference at the locked ss_cold corner comes from `signoff sim signoff/filca.toml
vco --corner ss_cold -j 1` on the same circuit, and it repeats the figures of the README's results
(section 3) exactly on the circuit of commit 6871474. The first pass of the target on that circuit gave figures
within 0.4 dB and 0.02 MHz of those below, except for the counter, whose devices were doubled since.

Run times, from the file times of each run folder, are given below in minutes. No bench came near 40 minutes.

| Bench | ss_cold_rc_nom | ff_hot_low_vdd | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|
| vco, sampler and counter (x), two at a time | 6 | 6 | 7 | 5 |
| startup, 24 cases (x) | 12 | 7 | 12 | 7 |
| crossing in all | 18 | 13 | 19 | 12 |

The whole target took 62 minutes. With -j 2 the sampler and counter benches run beside the vco bench, so a
crossing's first call takes about as long as the vco bench.

## 3. Results

Every row that these benches print is met at every crossing. The figures are given below against the rows of
signoff/filca.toml that judge them at the locked corners.

| Row | Limit | ss_cold_rc_nom | ff_hot_low_vdd | ss_cold_rc_low | ff_hot_rc_high | Status |
|---|---|---|---|---|---|---|
| vco_min_input (0.5 V) | 2 to 12 MHz | 3.559 MHz | 10.18 MHz | 3.569 MHz | 10.52 MHz | met |
| vco_max_input (1.1 V) | 50 to 120 MHz | 61.73 MHz | 61.09 MHz | 63.68 MHz | 59.21 MHz | met |
| sampler_decisions (own row) | 0 checks | 0 | 0 | 0 | 0 | met |
| counter_sequence (own row) (x) | 0 edges | 0 | 0 | 0 | 0 | met |
| startup (x) | at most 8 periods | 0.687 | 0.100 | 0.690 | 0.086 | met |
| power_up (own row) (x) | at most 8 periods | 0.685 | 0.097 | 0.152 | 0.086 | met |
| wave_decay (own row) (x) | at most 8 periods | 1.042 | 0.940 | 1.040 | 0.928 | met |

All 24 start-up cases settled at every crossing. The benches also print figures that no row judges, and those
are given below. The budgets for HD2 and HD3 are the plan's, and the 46 dB is the specification's limit of the
sndr row, which will judge the behavioural model and not this static estimate.

| Figure | Budget | ss_cold_rc_nom | ff_hot_low_vdd | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| f at VIN = VDD | under 128 MHz, above f at 1.1 V | 82.91 MHz | 86.07 MHz | 85.22 MHz | 105.45 MHz |
| HD2, 0.65 to 0.95 V | at most -50 dBc | -50.53 dBc | -60.71 dBc | -45.30 dBc | -52.68 dBc |
| HD3, 0.65 to 0.95 V | at most -56 dBc | -54.64 dBc | -62.91 dBc | -53.83 dBc | -66.95 dBc |
| SNDR from the static V-to-f curve | 46 dB (sndr row) | 49.10 dB | 58.66 dB | 44.73 dB | 52.52 dB |
| longest counter delay (x) | | 1.606 ns | 1.046 ns | 1.606 ns | 0.695 ns |
| counter supply current, 120 MHz (x) | | 42.67 uA | 45.35 uA | 42.67 uA | 63.88 uA |
| sampler decision delay | | 2279 ps | 1004 ps | 2275 ps | 656 ps |
| sampler clock skew | | 0.15 ps | 0.28 ps | 0.15 ps | 0.21 ps |

HD2 misses the plan's budget at ss_cold_rc_low, where the static SNDR estimate also falls below the sndr row's
46 dB. HD3 misses its budget at both ss crossings, by 1.4 and 2.2 dB against 0.6 dB at ss_cold (-55.43 dBc). The counter's
figures at the two ss crossings equal those at ss_cold, because the counter and its extracted front hold no
device with a passive corner.

## 4. Linearity at ss with low passives

### 4.1 Cause

The figures of this section come from the first pass of the target, on the circuit of commit 6871474, whose
V-to-I and ring are those of commit 7abc95c.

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
