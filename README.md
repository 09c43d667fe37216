# Filca

Filca is a coarse-fine VCO ADC for SKY130. It digitises one channel of a wearable biopotential and
bio-impedance chip to 46 dB SNDR in a 10 kHz band at 1 MS/s, running straight off a 1.5 to 1.95 V battery
from -20 to 85 C. The input voltage sets a current, the current sets the frequency of an eight-stage
pseudo-differential ring, and the ring phase is read at every sample. The fine phase is the ring's own
state, caught by eight StrongARM samplers. The coarse phase is an 8-bit asynchronous double-edge Gray
counter clocked by one ring phase (PHI), caught by eight more samplers at the same instant. Its one-count
ambiguity is resolved by comparing the parity of the captured Gray code with the sampled PHI, so one counter
and one sampling register suffice. The output is the first difference of the phase, an 11-bit code per
sample.

## 1. Block diagram

```
 VIN --[10 kOhm]--> filca_vtoi --ITOP--> filca_ring (8 stages, rail VR) <-- clear -- filca_reset_buffer
 IREF (10 uA) ---------^   |pbias          | p0..p7, n0..n7                              ^
                           v               |                                             |
              filca_level_shifter <--------+--> 8 phase samplers --+                     |
                      | PHI                                        |                     |
                      v                                            v                     |
              filca_counter (front: DP0..DP5, G0, G1, G6, G7;      filca_decoder ---> DOUT[10:0]
                             G2..G5) --G0..G7--> 8 count samplers --^   (SystemVerilog, d_cosim)
 CLK ---> filca_clock_buffer ---> 16 x filca_sampler (StrongARM + NOR latch)
 RST_N -> decoder reset; with the decoder's restart -> filca_reset_gate -> counter reset, ring clear
```

## 2. Ports

The IP has one supply, the battery. The port ranges are given below.

| Port | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 1.5 to 1.95 V | battery, every block |
| VSS | ground | 0 V | substrate and ground |
| VIN | analog in | 0.5 to 1.1 V | input, from a 10 kOhm source |
| IREF | current in | 10 uA | reference, sunk into an NMOS diode |
| CLK | digital in | 1 MHz | sample clock, rising edge samples |
| RST_N | digital in | active low | resets the counter and the decoder, and starts the ring |
| DOUT[10:0] | digital out | 11 bits | first difference of the ring phase, in fine steps |

RST_N must be held low for at least 1 us after VDD has reached 1.5 V at power-up, and every later reset
pulse must be at least 1 us long. While it is low, two ring nodes are cleared, so the ring leaves reset with
exactly one wavefront. A shorter pulse can leave the clear half done (see the review table).

## 3. Results

The figures below come from the clean-clone CI run of commit f008d0d (`bash .ci/run`, 8 cores), except where
a note says otherwise. The datasheet (doc/datasheet.rst) gives every row with its margin and source. The counter front (steering network, G0, G1, G6 and G7) is drawn, and every bench that
holds it simulated its extracted netlist, marked (x). Every other block is simulated from its schematic.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| coarse_errors (eight-sample ramp) (x) | 0 | 0 | 0 | 0 | met |
| conversion_error (ramp, worst code) (x) | at most 2 LSB | 0.843 LSB | 0.508 LSB | 0.662 LSB | met |
| supply_current (0.8 V) (x) | at most 100 uA | 42.14 uA | | | met |
| vco_min_input (0.5 V) | 2 to 12 MHz | 7.82 MHz | 3.77 MHz | 11.26 MHz | met |
| vco_max_input (1.1 V) | 50 to 120 MHz | 66.21 MHz | 62.88 MHz | 65.15 MHz | met |
| vco_min_input_crossings (0.5 V, VDD 1.5 and 1.95 V, -20 and 85 C, worst) | 2 to 12 MHz | 9.65 MHz | 3.77 MHz | 11.26 MHz | met |
| vco_max_input_crossings (1.1 V, VDD 1.5 and 1.95 V, -20 and 85 C, worst) | 50 to 120 MHz | 57.80 MHz | 51.52 MHz | 63.91 MHz | met |
| f at VIN = VDD (unjudged) | under 128 MHz | 106.58 MHz | 83.62 MHz | 108.62 MHz | met |
| HD2 / HD3, 0.65 to 0.95 V (unjudged) | -50 / -56 dBc (plan) | -72.67 / -59.29 dBc | -59.83 / -54.70 dBc | -61.22 / -63.92 dBc | HD3 unmet at ss_cold |
| SNDR from the static V-to-f curve (estimate, unjudged) | 46 dB (row, model) | 59.10 dB | 53.54 dB | 59.35 dB | estimate |
| counter_rate (120 MHz, 1.5 V, -20 and 85 C, 8 samples) (x) | 0 decode errors | | 0 in all 16 runs, tau 2.79 to 3.01 ns | | met |
| phi_lowest_input (0.45 V in, 8 samples, own row) (x) | 0 edges | 0 | 0 | 0 | met |
| startup (worst of eight seeded states at each input, each followed by a 1 us RST_N pulse) (x) | at most 8 periods | 0.671 | 0.689 | 0.093 | met |
| power_up (P = N and VDD ramp, own row) (x) | at most 8 periods | 0.127 | 0.153 | 0.093 | met |
| wave_decay (three and five waves, own row) (x) | at most 8 periods | 0.979 | 1.038 | 0.929 | met |
| counter_sequence (counter alone, own row) (x) | 0 | 0 | 0 | 0 | met |
| longest counter delay (unjudged) (x) | | 0.875 ns | 1.606 ns | 0.695 ns | |
| sampler_decisions (own row) | 0 | 0 | 0 | 0 | met |
| sampler_held_in_ramp (own row) (x) | 0 edges | 0 | 0 | 0 | met |
| counter_front_sequence (front alone, own row, signoff/counter_front.toml) (x) | 0 | 0 | 0 | 0 | met |
| sndr (model, -6 dBFS 2 kHz sine, 10 kHz) | at least 46 dB | 56.77 dB | 48.41 dB | 54.99 dB | met |
| sndr_56 (stretch) | at least 56 dB | 56.77 dB | 48.41 dB | 54.99 dB | missed at ss_cold and ff_hot |
| model_agreement (ramp, rms) (x) | at most 3 LSB | 2.151 LSB | | | met |
| watchdog_restart (held P = N stall, own row) (x) | at most 8 sample periods | 7.60 | 7.60 | 7.60 | met |
| decoder_bench / decoder_reset | 0 failures / 0 unknown bits | 0 / 0 | | | met |
| decoder_setup_slack / decoder_hold_slack / decoder_route | at least 0 ns / 0 ns / at most 0 | 393.06 ns / 0.0975 ns / 0 | | | met |

counter_rate's window is 3.22 to 3.41 ns, and the shifter took 1.57 to 1.90 ns of it. The drawn front's
devices are twice the size that the logic tables ask for, because of its wiring, as the note on counter_rate
with the drawn front records. The level shifter's boosts are armed by a set-reset latch (the note on the extra
PHI edges at ff_hot). HD2 over eight mismatch samples at ss_cold runs from -76.72 to -47.85 dBc, and two
samples miss the plan's -50 dBc (frequency-plan note, section 4.4, on the circuit before the latch, the
doubled front and the 13 um mirror diode). The crossing rows take each corner's process and passives to both
ends of the supply and temperature ranges, and the top of the range is then ss at 85 C and 1.5 V (note on the
VCO range at heat). The crossings note gives them all, and the crossings of passives outside CI.

The drawn front's own configuration gives the figures below, from `signoff run signoff/counter_front.toml` in
the same CI run (DRC, LVS and extraction passed, and both planted faults were caught).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| area | 1137 um2 (40.6 x 28.0 um) | | |
| wiring capacitance (extraction, commit d8ea71c) | 214 fF | | |
| longest front delay (G7), extracted front | 0.88 ns | 1.61 ns | 0.70 ns |
| longest front delay, schematic front (`--schematic`, commit f898745) | 0.53 ns | 0.93 ns | 0.43 ns |

The resolution is 11 bits per sample at 1 MS/s. signoff/pending lists every row that is unmet or not built,
with its figure and reason.

## 4. Use

Two commands do all the set-up on a fresh machine of this kind (ngspice, Verilator and signoff installed):

| Command | What it does |
|---|---|
| `make demo` | installs the Python packages, builds the decoder for d_cosim, and converts the eight-sample full-range ramp at tt with the whole circuit on transistors (`signoff sim signoff/filca.toml ramp --corner tt`), printing the codes, the ring's own phase advance and the coarse-error count |
| `make test` | installs the Python packages, builds everything from source, runs the pytest suite, runs `signoff run` on every configuration in signoff/, and prints signoff/pending |

The counter front is drawn by a script. Its targets are listed below.

| Command | What it does |
|---|---|
| `make layout` | draws the counter front from its schematic into build/layout/filca_counter_front.gds |
| `make picture` | renders that layout into doc/counter_front_layout.png with KLayout |

The behavioural model and the decoder's own benches have the targets below.

| Command | What it does |
|---|---|
| `make model` | builds the real-number model with the decoder RTL in Verilator (build/model/filca_model) |
| `make decoder-bench` | builds the decoder's self-checking bench around the model |
| `make plots` | draws the datasheet's plots into doc/ from the results of the last `signoff run` |

CI runs `bash .ci/run`, which calls `make test`.

## 5. Sign-off

The project needs the `signoff` tool, which judges every bench against the limits of the specification
(signoff/filca.limits.toml, a locked copy). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is on the pending list, signoff/pending, which `make test` prints. Each pending row
gives the figure reached and its reason.

## 6. Sources

The sources are arranged as listed below.

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the levels filca, filca_ring, filca_counter, filca_sampler_array |
| sizing/ | gm/ID and delay sweeps in ngspice (sizing/tables, generated), and the scripts that size each block |
| benches/ | ngspice decks, command benches and post scripts |
| filca/ | measurement code used by the post scripts |
| rtl/ | the decoder and its d_cosim wrapper |
| model/ | the real-number model of the analog core and its top, which drives the decoder RTL |
| flow/ | the decoder's settings for the stock OpenROAD flow, its constraints and its timing script |
| layout/ | the gdstk script that draws the counter front, and its picture script |
| signoff/ | the configurations (filca.toml, and counter_front.toml for the drawn front), the locked limits and the pending list |
| doc/ | the datasheet, its plots and their generators, the review table and the design notes |
| tests/ | pytest suite |
