# counter_rate in seeded windows

## 1. Design

counter_rate ran one transient of 136 stage-0 edges from reset, about 3 minutes of CPU per run, so its 16
binding runs took about 60 of CI's 136 CPU-minutes. Only the edges around the end-stage events can fail in a
way that the other edges do not show, so the bench now seeds the counter a few edges before each of them and
runs a short window through it. The four windows are given below.

| Window | Event | Bits that move in the window |
|---|---|---|
| 1 | count 64 | G0 to G2, G6 rising |
| 2 | count 128 | G0 to G2, G7 rising |
| 3 | count 192 | G0 to G2, G6 falling |
| 4 | count 256 | G0 to G2, G7 falling (wrap to zero) |

Each window seeds master, master_bar, Q and QB of all eight flip-flops with .ic at the Gray code of the count
eight edges before the event (twelve at 200 MHz), with master equal to Q. That is the state after a clock
edge, and where a flip-flop's clock is high its master follows its open input after the operating point
without moving Q. Q and QB are subcircuit ports, so they are seeded on the bench's own g and gb nets. The counter's reset is
tied off, and the decoder leaves reset at once and is released by two short clocks at 0.5 and 6 ns. The
reference sample follows the first edge after 10 ns, and the second sample the event edge itself, at least
16 ns later, where the top bits are still in flight. The run ends once that code is read, about 50 ns after
the start at 120 MHz, which takes in four edges after the event. Sample offsets step by 0.1 ns from 0 to
1 ns across the eight samples of a run. A third sample 16 ns after the event was dropped to bring the run time
near its target, since the edges it covered are judged by tau and by the bit check anyway.

A window is judged as the whole run was: every edge's tau against the sampler aperture and half a period less
the aperture and skew, and the code against the stand-in's phase advance. It also checks the bit that
moves at each edge against the Gray sequence, so a window whose seed did not take, or a counter that skips,
counts an error instead of passing unseen. All three counts add into decode_errors.

## 2. Stand-in source resistance

Each stand-in phase node is now driven through a resistor, so the samplers' kickback and the level shifter's
Miller charge move the node as they move a ring node. The resistor is the output resistance of a ring stage
that switches a node of the ring's own capacitance at the stand-in's rate. From a row of the ring sweep, the
rail current charges all sixteen nodes once a period, so a node carries C = I / (16 f VR), and a stage delay of
1 / (16 f) is ln 2 R C. With C interpolated at the stand-in's swing (25.4 fF at 0.705 V on ss_cold) and f of
120 MHz, R is 29.6 kOhm.

A first version took R = VR / (ITOP ln 2) from the ring's own rail current at 1.1 V in (17 uA), which gave
59.7 kOhm. That is the resistance of a stage running at the 48 MHz that this rail supports, too weak to make the
stand-in's own 1.4 ns edges at 120 MHz, and it slowed the shifter by a further 0.9 ns (47 errors on sample 1 at
85 C, direct run of the bench on the signoff netlist). It was dropped as inconsistent with the stand-in.

## 3. Run time

The final form was run as `signoff sim signoff/filca.toml counter_rate --corner ss_cold -j 2` (commit
30b5b5d, build folder sim_rate3) on a machine shared with other engineers' runs (load about 3.4 on 8 cores).
Times per run come from the first and last file times of each run folder, and the CPU time of one run from
`/usr/bin/time` on a direct run of the bench on that run's netlist. They are given below.

| Quantity | Before | Windows |
|---|---|---|
| simulated time per run | 1.19 us, 136 edges | 4 x 50 ns, 44 judged edges, 4 codes |
| time per run | about 3 min (idle, CI of commit 09dc443) | 42 to 60 s |
| CPU time of one run (85 C, sample 2) | | 46.7 s |
| 16 binding runs | about 48 CPU-minutes | about 12.4 CPU-minutes (16 x 46.7 s), 13.0 minutes summed over the run folders |

A run time on an idle machine has not been taken. The rail run at 1.1 V in takes about 1 s of each run. An
earlier form with a third sample 16 ns after each event simulated 4 x 67 ns and took 60.6 s of CPU per run
(19.6 minutes for the 16 runs summed over the run folders of build folder sim_rate2, on a more loaded
machine).

## 4. Seed on ports

The first seeded windows showed the wrong bits moving from the first edge on. ngspice ignored the .ic on Q and
QB of every flip-flop with 'IC on non-existent node', because they are subcircuit ports and take the name of
the net outside. They are now seeded on the top-level g and gb nets. The master nodes are
brought out of the flip-flops as nets of the counter, and the bench takes every seeded name from
filca/nodes.py, so the same seeds hold on the schematic and on the extracted front.
