# Repeatability of the model's V-to-f table

The sndr and agreement benches measure the ring frequency as the vco bench does, each input in its own run,
settling 12 periods and counting 16, with the step at 1/150 of the period and reltol at 1e-4. A static curve
decides SNDR here, so every point must repeat to 0.05%.

## 1. Check
The sine's eleven-point table at tt was measured twice on the same netlist. The first run is the sndr bench
(`signoff sim signoff/filca.toml sndr --corner tt`, commit f454447). The second ran the same deck, written by
benches/model_runs.py at commit 59f1a77, with the settling doubled to 24 periods and the step widened to 1/120
of the period, on the header and cell netlist of the first run. Both runs give the frequencies below (MHz,
samplers idle).

| VIN (V) | 12 periods, 1/150 | 24 periods, 1/120 | Change |
|---|---|---|---|
| 0.5000 | 7.4097 | 7.4066 | -0.042% |
| 0.6500 | 20.4293 | 20.4391 | +0.048% |
| 0.6875 | 23.9996 | 24.0026 | +0.013% |
| 0.7250 | 27.5995 | 27.5963 | -0.012% |
| 0.7625 | 31.2073 | 31.2052 | -0.007% |
| 0.8000 | 34.8167 | 34.8126 | -0.012% |
| 0.8375 | 38.4217 | 38.4162 | -0.014% |
| 0.8750 | 42.0193 | 42.0119 | -0.018% |
| 0.9125 | 45.6060 | 45.5958 | -0.022% |
| 0.9500 | 49.1793 | 49.1679 | -0.023% |
| 1.1000 | 63.2996 | 63.2874 | -0.019% |

The largest change is 0.048%, at the window's lowest point, which follows the jump from 0.5 V, against the
0.05% required. It lies inside the requirement with little margin, so a wider step than 1/120 of a period
should not be used. A scratch table of 33 points on the same circuit (every 12.5 mV across the window, default
step and settling) read 7.4087, 20.4289, 34.8185 and 63.2943 MHz at 0.5, 0.65, 0.8 and 1.1 V, within 0.013% of
the first run.

## 2. Density
The model interpolates the table linearly. Through that scratch table, a noise-free phase integration of the
-6 dBFS sine gave 58.68 dB with all 33 points, 58.69 dB with 19 of them (25 mV across the window) and 58.77 dB
with the vco bench's nine window points, so the nine-point window was kept. The runs at ss_cold and ff_hot were
not checked in this way.
