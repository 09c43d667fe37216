# Crossings of process, supply, temperature and passives

## 1. Design

The locked corners pair each process with one supply, temperature and passive corner. ss_cold is ss at 1.5 V
and -20 C with resistors and capacitors high, and ff_hot is ff at 1.95 V and 85 C with them low. The locked
rows vco_min_input_crossings and vco_max_input_crossings run the vco bench at each locked corner's process and
passives with VDD at 1.5 and 1.95 V and the temperature at -20 and 85 C, in CI. The specification's ranges
also allow the crossings of passives below, which benches/sweeps.toml holds as corners outside CI.

| Crossing | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rc_nom | ss | 1.5 | -20 | typical |
| ff_hot_low_vdd | ff | 1.5 | 85 | low |
| ss_cold_rc_low | ss | 1.5 | -20 | low |
| ff_hot_rc_high | ff | 1.95 | 85 | high |

Each block's shortest bench runs at every crossing: vco (V-to-I, ring, shifter and sampler loads), sampler,
counter and startup. benches/sweeps.toml includes signoff/filca.toml, so at each crossing the vco bench also
runs at the four supply and temperature pairs of the locked crossing rows. The counter front is drawn, so the
counter and start-up benches simulate its extracted netlist, marked (x) below. Every other block is simulated
from its schematic.

## 2. Runs

The vco and start-up figures come from the circuit of commit 22642dd (mirror diode 13/2 um). For each
crossing C the two commands below ran, with the four crossings at once and nothing else on the 8 cores.

    signoff sim benches/sweeps.toml vco --corner C -j 2
    FILCA_STARTUP_JOBS=2 signoff sim benches/sweeps.toml startup --corner C -j 1

The sampler and counter benches hold no part of the V-to-I, which is all that changed since, so their
figures come from `signoff sim benches/sweeps.toml vco sampler counter --corner C -j 2` on commit 86963aa,
run the same way. The figures at the locked corners' own supply and temperature pairs (section 3.2) come from
`signoff sim signoff/filca.toml vco --corner tt,ss_cold,ff_hot` on a copy of commit 86963aa that holds the
V-to-I of commit 22642dd.

From the file times, the vco bench (five runs at each crossing) took 17 minutes and the start-up bench
(24 cases and the watchdog restart case) 9 minutes at the ff crossings and 13 minutes at the ss crossings.
The whole pass took 31 minutes.

## 3. Results

### 3.1 Crossings of passives

Every row that these benches print is met at every crossing. The figures are given below against the rows of
signoff/filca.toml that judge them at the locked corners. The crossing rows give the worst of the crossing's
own point and its four supply and temperature pairs, whichever lies nearest a limit.

| Row | Limit | ss_cold_rc_nom | ff_hot_low_vdd | ss_cold_rc_low | ff_hot_rc_high | Status |
|---|---|---|---|---|---|---|
| vco_min_input (0.5 V) | 2 to 12 MHz | 3.785 MHz | 10.74 MHz | 3.795 MHz | 11.08 MHz | met |
| vco_max_input (1.1 V) | 50 to 120 MHz | 64.63 MHz | 63.91 MHz | 66.65 MHz | 61.96 MHz | met |
| vco_min_input_crossings (0.5 V) | 2 to 12 MHz | 3.785 MHz | 11.26 MHz | 3.795 MHz | 11.08 MHz | met |
| vco_max_input_crossings (1.1 V) | 50 to 120 MHz | 52.62 MHz | 63.91 MHz | 53.88 MHz | 60.79 MHz | met |
| sampler_decisions (own row) | 0 checks | 0 | 0 | 0 | 0 | met |
| counter_sequence (own row) (x) | 0 edges | 0 | 0 | 0 | 0 | met |
| startup (x) | at most 8 periods | 0.691 | 0.102 | 0.697 | 0.088 | met |
| power_up (own row) (x) | at most 8 periods | 0.652 | 0.099 | 0.652 | 0.088 | met |
| wave_decay (own row) (x) | at most 8 periods | 1.040 | 0.942 | 1.042 | 0.931 | met |
| watchdog_restart (own row) (x) | at most 8 sample periods | 7.60 | 7.60 | 7.60 | 7.60 | met |

All 24 start-up cases settled at every crossing, and the watchdog restarted the held stall at 4.603 us at
every crossing. The benches also print figures that no row judges, and those are given below for each
crossing's own point. The budgets for HD2 and HD3 are the plan's, and the 46 dB is the specification's limit
of the sndr row, which judges the behavioural model and not this static estimate.

| Figure | Budget | ss_cold_rc_nom | ff_hot_low_vdd | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| f at VIN = VDD | under 128 MHz, above f at 1.1 V | 85.68 MHz | 88.90 MHz | 87.96 MHz | 107.61 MHz |
| HD2, 0.65 to 0.95 V | at most -50 dBc | -50.08 dBc | -59.98 dBc | -44.89 dBc | -53.29 dBc |
| HD3, 0.65 to 0.95 V | at most -56 dBc | -54.72 dBc | -62.37 dBc | -53.70 dBc | -65.81 dBc |
| SNDR from the static V-to-f curve | 46 dB (sndr row) | 48.79 dB | 57.99 dB | 44.35 dB | 53.06 dB |
| longest counter delay (x) | | 1.606 ns | 1.046 ns | 1.606 ns | 0.695 ns |
| counter supply current, 120 MHz (x) | | 42.67 uA | 45.35 uA | 42.67 uA | 63.88 uA |
| sampler decision delay | | 2279 ps | 1004 ps | 2275 ps | 656 ps |
| sampler clock skew | | 0.15 ps | 0.28 ps | 0.15 ps | 0.21 ps |

HD2 misses the plan's budget at ss_cold_rc_low, where the static SNDR estimate also falls below the sndr row's
46 dB. HD3 misses its budget at both ss crossings, by 1.3 and 2.3 dB against 1.3 dB at ss_cold (-54.70 dBc).
The counter's figures at the two ss crossings equal those at ss_cold, because the counter and its extracted
front hold no device with a passive corner.

### 3.2 Supply and temperature

The vco bench's figures at the four supply and temperature pairs are given below, for the locked corners'
processes and passives and for the crossings of passives. Each cell gives f at 0.5 V and at 1.1 V (MHz), then
HD2 and HD3 (dBc).

| Process and passives | 1.5 V, -20 C | 1.95 V, -20 C | 1.5 V, 85 C | 1.95 V, 85 C |
|---|---|---|---|---|
| tt, typical | 5.773 / 72.84, -66.03 / -56.31 | 6.270 / 74.68, -61.15 / -58.22 | 9.194 / 57.80, -64.79 / -62.33 | 9.650 / 58.94, -61.72 / -64.27 |
| ss, high (ss_cold) | 3.775 / 62.88, -59.83 / -54.70 | 4.136 / 64.67, -63.47 / -57.03 | 7.230 / 51.52, -55.01 / -61.27 | 7.617 / 52.58, -53.95 / -62.69 |
| ff, low (ff_hot) | 8.332 / 82.87, -60.99 / -56.50 | 8.936 / 84.86, -63.86 / -58.24 | 10.74 / 63.91, -59.98 / -62.37 | 11.26 / 65.15, -61.22 / -63.92 |
| ss, typical | 3.785 / 64.63, -50.08 / -54.72 | 4.147 / 66.50, -51.01 / -56.28 | 7.267 / 52.62, -68.55 / -60.35 | 7.656 / 53.71, -63.99 / -62.59 |
| ss, low | 3.795 / 66.65, -44.89 / -53.70 | 4.160 / 68.64, -45.53 / -55.74 | 7.307 / 53.88, -58.01 / -60.73 | 7.698 / 55.00, -60.11 / -62.10 |
| ff, high | 8.246 / 77.88, -49.33 / -58.68 | 8.839 / 79.68, -48.51 / -60.63 | 10.57 / 60.79, -54.07 / -64.23 | 11.08 / 61.96, -53.29 / -65.81 |

Both range rows are met at every pair. The top of the range is ss at 85 C and 1.5 V, where the input device's
current is lowest (note on the VCO range at heat), and the bottom is ff at 85 C and 1.95 V. f at VDD peaks at
120.19 MHz (ff, low passives, -20 C, 1.95 V), under the 128 MHz of the plan and the watchdog's 126.5 MHz. HD2
misses the plan's -50 dBc with low passives at ss and -20 C (-44.89 and -45.53 dBc) and with high passives at
ff and -20 C (-49.33 and -48.51 dBc), where the static SNDR estimate is 48.86 and 48.25 dB. HD3 misses -56 dBc
at ss and -20 C with 1.5 V at every passive corner, and with low passives at 1.95 V (-55.74 dBc).

## 4. Linearity at ss with low passives

### 4.1 Cause

The figures of this section come from a pass of `make crossings` on the circuit of commit 6871474, whose
V-to-I (with a 14/2 um mirror diode) and ring are those of commit 7abc95c. On the circuit of commit 22642dd the
same crossings give the figures of section 3.1.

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
