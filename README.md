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
 RST_N -> counter reset, ring clear, decoder reset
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

Every figure below is from the schematic (no block is drawn yet) and comes from the CI run of commit c23c167
(`bash .ci/run` on a clean clone), except where a row says otherwise. The ramp figures were computed again by
benches/ramp_post.py on that run's waveforms after the fix in the note on the first ring edge after reset.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| coarse_errors (eight-sample ramp) | 0 | 0 | 0 | 0 | met |
| conversion_error (ramp, worst code) | at most 2 LSB | 0.61 LSB | 0.84 LSB | 0.76 LSB | met |
| supply_current (0.8 V) | at most 100 uA | 27.9 uA | | | met |
| vco_min_input (0.5 V) | 2 to 12 MHz | 7.604 MHz | 3.743 MHz | 10.909 MHz | met (2) |
| vco_max_input (1.1 V) | 50 to 120 MHz | 64.50 MHz | 61.25 MHz | 63.42 MHz | met (2) |
| f at VIN = VDD (unjudged) | under 128 MHz | 106.10 MHz | 82.39 MHz | 108.74 MHz | met (2) |
| HD2 / HD3, 0.65 to 0.95 V (unjudged) | -50 / -56 dBc (plan) | -67.11 / -59.26 dBc | -61.94 / -55.28 dBc | -63.59 / -64.13 dBc | HD3 unmet at ss_cold (2) |
| SNDR from the static V-to-f curve (estimate, unjudged) | 46 dB (row, model) | 58.60 dB | 54.43 dB | 60.84 dB | estimate (2) |
| counter_rate (120 MHz, 1.5 V, -20 and 85 C, 8 samples) | 0 decode errors | | up to 136, tau up to 4.13 ns | | unmet, pending |
| startup (worst of eight seeded states, four at each input) | at most 8 periods | 0.74 (1) | 0.644 (3) | 0.234 (3) | met |
| power_up (P = N and VDD ramp, own row) | at most 8 periods | 0.74 (1) | 0.243 (3) | 0.234 (3) | met |
| wave_decay (three and five waves, own row) | at most 8 periods | 2.56 (1) | 1.000 (3) | 0.921 (3) | met |
| counter_sequence (counter alone, own row) | 0 | 0 | 0 | 0 | met (1) |
| sampler_decisions (own row) | 0 | 0 | 0 | 0 | met (1) |
| sampler_held_in_ramp (own row) | 0 edges | 0 | 0 | 0 | met |
| sndr, model_agreement, decoder rows | | | | | not built, pending |

(1) From `signoff sim` runs of the final netlists after that CI run (the sampler figures from its post
script on those runs' waveforms), before the V-to-I and ring stage were resized.
(2) From `signoff sim signoff/filca.toml vco --corner C -j 1` on the sizes of commit 7e0349a, after the resizing. The other
rows were not rerun on the resized V-to-I and ring stage.
(3) From `signoff sim signoff/filca.toml startup --corner C -j 1` with the resized V-to-I and ring stage
(commits 0bc7909 and 86310d5, input 5.5/20 and bleed 0.42/14, the ring as now). tt was not rerun.

The counter front (steering network, G0, G1, G6 and G7) has since been drawn by layout/draw_counter_front.py
(picture in doc/counter_front_layout.png, from `make picture` at commit d1a913c), and every bench that holds it simulates its
extracted netlist. The front is drawn in three stacked strips that share rails, with shared diffusions, and
with each flip-flop as a block of about 12 um. signoff/counter_front.toml checks its DRC, LVS and extraction,
and holds its own row on the front alone, with G2 to G5 and the samplers as schematic loads. The figures
below come from the commands named in the last column. The schematic runs use `--schematic` (the front's
schematic carries no wire estimates).

| Figure | tt | ss_cold | ff_hot | Command |
|---|---|---|---|---|
| area | 907 um2 (37.5 x 24.2 um) | | | `signoff run signoff/counter_front.toml -j 2` of commit 4a8d02e (figure area_um2) |
| wiring capacitance, extracted | 189 fF | | | the same run (figure wiring_fF) |
| counter_front_sequence, Gray errors at 120 MHz (limit 0) | 0 | 0 | 0 | the same run |
| longest front delay (G7), extracted front | 1.23 ns | 2.38 ns | 0.93 ns | the same run |
| longest front delay, schematic front | 0.65 ns (G5) | 1.21 ns (G5) | 0.49 ns (G5) | `signoff sim signoff/counter_front.toml counter_front --corner tt --schematic`, and the same at ss_cold and ff_hot |
| counter current over the front bench, extracted / schematic front | 37.0 / 17.0 uA | 30.3 / 13.4 uA | 43.5 / 21.3 uA | both of the above |
| counter_sequence (whole counter bench), extracted / schematic front | 0 / 0 | 0 / 0 | | `signoff sim signoff/filca.toml counter --corner tt` and `--corner ss_cold`, and the `--schematic` runs of commit fa28dac |
| longest counter delay, extracted / schematic front | 1.23 / 0.65 ns | 2.38 / 1.21 ns | | the same runs |
| counter current over the run, extracted / schematic front | 37.0 / 17.0 uA | 30.3 / 13.4 uA | | the same runs |

The drawn front was about three times slower than its schematic in its first drawing, which was one long row
with 419 fF of wiring and a longest delay of 3.77 ns at ss_cold. The stacked drawing is still 1.16 ns slower
than its schematic at ss_cold, against an aim of 0.5 ns, mostly in the drawn flip-flops' clock nets (see the
note on the slow drawn counter front). The whole counter bench was not run at ff_hot. counter_rate, whose window is 3.32 ns, has not been run
with the drawn front.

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
| layout/ | the gdstk script that draws the counter front, and its picture script |
| signoff/ | the configurations (filca.toml, and counter_front.toml for the drawn front), the locked limits and the pending list |
| doc/ | the review table and the design notes |
| tests/ | pytest suite |
