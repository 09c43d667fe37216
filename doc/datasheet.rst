.. ===========================================================================
.. datasheet.rst             Filca converter datasheet
.. ===========================================================================

=================================================
Filca: coarse-fine VCO ADC for SKY130, datasheet
=================================================

1. Description
==============

Filca is a VCO-based analog-to-digital converter for one channel of a wearable biopotential and
bio-impedance front end. It converts a single-ended input of 0.5 to 1.1 V at 1 MS/s into an 11-bit code
per sample, for 46 dB SNDR in a 10 kHz band, and runs directly from a 1.5 to 1.95 V battery from -20 to
85 C. It is designed on the SKY130 open PDK.

The input voltage sets a current in a degenerated nfet_01v8_lvt, and a PMOS mirror feeds that current to an
eight-stage pseudo-differential ring. The ring's phase is read at every rising CLK edge. Its fine part is the
ring's own state, caught by eight StrongARM samplers, and its coarse part is an 8-bit asynchronous
double-edge Gray counter clocked by the level-shifted stage 0 (PHI), caught by eight more samplers at the
same instant. The counter's one-count ambiguity is resolved by comparing the parity of the captured Gray
code with the sampled PHI, so one counter and one sampling register suffice. The decoder forms the phase as
fine + 8 x coarse modulo 2048 and registers its first difference as DOUT. A code is therefore 16 x f x 1 us,
where f is the ring frequency over the sample period.

The counter's high-rate front (the pulse-steering network, G0, G1 and the Johnson end stage G6 and G7) is
drawn and extracted. Every other block is simulated from its hand-written schematic with estimated wire
loads, and the decoder is synthesisable SystemVerilog.

2. Ports
========

The IP has one supply, which is the battery. Its ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Function
   * - VDD
     - supply
     - 1.5 to 1.95 V
     - battery, every block
   * - VSS
     - ground
     - 0 V
     - substrate and ground
   * - VIN
     - analog input
     - 0.5 to 1.1 V
     - input, from a 10 kOhm source
   * - IREF
     - current input
     - 10 uA
     - reference, sunk into an NMOS diode
   * - CLK
     - digital input
     - 1 MHz
     - sample clock, the rising edge samples
   * - RST_N
     - digital input
     - active low
     - resets the counter and the decoder, and clears the ring
   * - DOUT[10:0]
     - digital output
     - 0 to 2047
     - first difference of the ring phase, in fine steps, registered on the falling CLK edge

3. Operating conditions
=======================

The converter is specified over the conditions below. The three corners at which every row is judged
combine them as tt (typical process, 1.8 V, 27 C), ss_cold (slow process and high passives, 1.5 V, -20 C)
and ff_hot (fast process and low passives, 1.95 V, 85 C).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply voltage VDD
     - 1.5
     - 1.8
     - 1.95
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Input voltage VIN
     - 0.5
     -
     - 1.1
     - V
   * - Input source resistance
     -
     - 10
     -
     - kOhm
   * - Reference current IREF
     -
     - 10
     -
     - uA
   * - Sample rate (CLK)
     -
     - 1
     -
     - MS/s
   * - Output code width
     -
     - 11
     -
     - bits
   * - RST_N pulse width
     - 1
     -
     -
     - us

RST_N must be held low for at least 1 us after VDD has reached 1.5 V. While it is low, two ring nodes are
cleared, so the ring leaves reset with exactly one wavefront. DOUT reads zero until two phases have been
registered after the release, which takes two falling CLK edges of synchronisation and two more.

4. Key parameters
=================

The table below gives the converter's main figures over the three corners. The minimum and maximum are the
extremes over tt, ss_cold and ff_hot, and the typical value is the one at tt. Each line names its source: the
model (driven by block runs on the schematic at the same corner), the transistors with the schematic blocks,
or the transistors with the drawn counter front extracted. Every figure in this table comes from the
clean-clone CI run of commit f008d0d (`bash .ci/run`), except the supply sensitivity (section 7) and the
front's area (its layout's extraction). Section 5 gives every row with its margin.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
     - Source
   * - SNDR in 10 kHz, -6 dBFS 2 kHz sine
     - 48.41
     - 56.77
     - 56.77
     - dB
     - model
   * - HD2 of the output codes, same sine
     - -60.80
     - -60.80
     - -49.30
     - dBc
     - model
   * - HD3 of the output codes, same sine
     - -63.37
     - -59.13
     - -55.82
     - dBc
     - model
   * - Ring frequency at 0.5 V, CLK running
     - 3.41
     - 7.09
     - 10.35
     - MHz
     - transistors, schematic (sndr bench's clocked run)
   * - Ring frequency at 1.1 V, CLK running
     - 58.11
     - 61.13
     - 61.13
     - MHz
     - transistors, schematic (sndr bench's clocked run)
   * - Output code at 0.5 V (16 x f x 1 us)
     - 54.5
     - 113.5
     - 165.6
     - LSB
     - from the line above
   * - Output code at 1.1 V
     - 929.7
     - 978.0
     - 978.0
     - LSB
     - from the line above
   * - Largest code error on the eight-sample ramp
     - 0.508
     - 0.843
     - 0.843
     - LSB
     - transistors, extracted front
   * - Supply current, 0.8 V in, 1.8 V, 27 C
     -
     - 42.14
     -
     - uA
     - transistors, extracted front
   * - Input-referred noise from 61 Hz to 10 kHz (estimate from .noise)
     - 14.53
     - 15.34
     - 16.27
     - uV rms
     - schematic V-to-I, .noise
   * - Ring jitter accumulated over 1 us (estimate from .noise)
     - 20.4
     - 23.6
     - 42.1
     - ps rms
     - schematic ring stage, .noise
   * - Counter delay tau, longest of the eight bits
     - 1.53
     - 2.10
     - 3.49
     - ns
     - transistors, extracted front (sndr bench's counter run)
   * - Supply sensitivity at 0.8 V in, referred to the input
     - 21.7
     - 21.8
     - 21.9
     - mV/V
     - transistors, schematic (section 7)
   * - Drawn counter front area
     -
     - 1137
     -
     - um2
     - layout (40.6 x 28.0 um)
   * - Decoder setup and hold slack, slow and fast libraries, 5% derate
     - 0.0975
     -
     - 393.06
     - ns
     - routed decoder, sky130hd

The ring runs 7.1 to 9.7% slower while the samplers evaluate during the CLK-high half than with the samplers
idle, because their input pairs load every ring node. The vco bench, which judges the frequency rows, holds the
samplers idle, so its figures (section 5) are that much higher than the ring's frequency in operation given
above (note on the sampler clock load). Noise and jitter are estimates, because ngspice's devices are silent in
a transient: the V-to-I's input-referred noise comes from .noise of the V-to-I at 0.8 V into its rail, integrated
from 61 Hz to 10 kHz, and the ring's jitter from .noise of one ring stage at its switching point, over the
stage-0 slope. Both are seeded random terms of the model.

5. Sign-off rows
================

Every row of the specification and every row of the project's own is listed below, with its limit, the worst
figure at each corner (over mismatch samples and conditions where the row has them), the smallest margin and
the figure's source. A row whose status is not "met" stands in signoff/pending with its reason, and a
stretch row gates nothing.

.. include:: datasheet_rows.rst

6. Behaviour outside normal operation
=====================================

6.1 Overrange
-------------

An input above 1.1 V raises the ring's current until the ceiling, set from IREF, limits it. The vco bench gave
f at VIN = VDD of 106.58, 83.62 and 108.62 MHz at tt, ss_cold and ff_hot (schematic, samplers idle), and at
most 120.19 MHz over the supply and temperature pairs of the crossing rows (ff with low passives, -20 C,
1.95 V), in the clean-clone CI run of commit f008d0d. DOUT therefore rises monotonically with the input up to
about 16 x f = 1923 LSB at VDD and never reaches the 2048 at which the difference wraps. A whole-circuit ramp
from 1.0 to 1.4 V at ff_hot has not been run, and stands in signoff/pending as overrange_ramp. Note that the
decoder's watchdog reads two codes in a row above 2024 LSB (a ring above 126.5 MHz) as a stall, which the
ceiling keeps out of reach.

6.2 Input below the range
-------------------------

Below 0.5 V the input device cuts off and the bleed from IREF alone runs the ring, at 1.16 to 1.81 MHz at
0 V and 0.3 V in (ss_cold, tt, ff_hot, samplers idle, design review case R3-1). Such a ring advances less than
the watchdog's trip of section 6.4 (about 1.5 MHz), so an input below about 0.3 V (0.45 V at ss_cold) restarts
the ring every four samples, and DOUT reads one code of about 18 LSB followed by three zeros. This stands in
signoff/pending as watchdog_under_range.

6.3 CLK interruption
--------------------

The ring and the counter run on while CLK stops. At the next CLK edge the first difference spans the whole gap,
so it holds 16 x f x (gap + 1 us) LSB modulo 2048, and that one code is invalid. The codes after it are right
again. In the model with the decoder RTL at a constant 34.2 MHz (547.2 LSB a sample), CLK held low for three
periods gave one code of 140 or 141 LSB (2188.8 modulo 2048) between codes of 547 and 548 (pytest case
test_clock_gap_spans_the_gap_and_wraps in tests/test_model.py). The watchdog does not fire on such a code.

6.4 Stopped ring and watchdog
-----------------------------

The ring of sixteen inverters has a state with P = N on every stage. The decoder watches for it: two codes in a
row, each within 40 LSB of zero and with a sum within 48 LSB of zero, assert an internal restart for one sample
period, which resets the counter and clears the ring as RST_N does. A running ring advances at least 64 LSB over
two samples at the 2 MHz floor. The restart is followed by two zero codes, as after RST_N. RST_N holds the
watchdog off.

The start-up bench's watchdog restart case holds the whole circuit at P = N from a supply dip's end, through
100 Ohm switches released at the first restart. In that stall the count still moves by a pair of PHI edges
after each CLK edge, from the samplers' kickback, so the stalled codes read about 8 and 24 LSB in turn. The
watchdog restarted the ring at 4.603 us at every corner, and the first right code came 7.60 sample periods
after the stall (`FILCA_STARTUP_CASES=restart signoff sim signoff/filca.toml startup`, commit 1c29ae2). No
supply dip tried (0 to 1.0 V, 0.2 to 5 us, at the three corners) left the ring at P = N, and P = N set by
initial conditions alone ran again within 0.35 us. A level shifter whose inputs are held at P = N with VR held
near 0.45 V by a source oscillates freely (design review finding DR-14), and the decoder bench shows that such
a PHI would hide a stall from the watchdog. That case stands in signoff/pending.

6.5 Reset
---------

A reset pulse shorter than 1 us can leave the ring's clear half done. Pulses of 30, 100 and 300 ns have not been
simulated, and stand in signoff/pending as reset_pulse_width. Without RST_N, a counter state whose parity
disagrees with PHI counts down until the count passes a multiple of 64, for up to 32 ring periods, and the
watchdog does not detect it.

7. Supply sensitivity
=====================

The ring is fed by the PMOS mirror from one rail node, so its frequency follows the V-to-I's current rather
than the battery. The vco bench at 0.8 V in, with VDD at 1.5 and 1.95 V and each process corner at its own
temperature, gave the figures below (`signoff sim signoff/filca.toml vco --corner tt,ss_cold,ff_hot --at
vdd=1.5,1.95`, commit 22642dd, samplers idle). The input-referred figure divides the change of f by the slope
of f against VIN at 0.8 V, taken between 0.7625 and 0.8375 V in the same run at 1.5 V.

.. list-table::
   :header-rows: 1

   * - Process and temperature
     - f at 1.5 V (MHz)
     - f at 1.95 V (MHz)
     - Change (%/V)
     - Slope (MHz/V)
     - Input-referred (mV/V)
     - Rejection (dB)
   * - tt, 27 C
     - 35.79
     - 36.77
     - 6.1
     - 99.7
     - 21.8
     - -33.2
   * - ss, -20 C
     - 31.86
     - 32.90
     - 7.3
     - 105.8
     - 21.9
     - -33.2
   * - ff, 85 C
     - 37.02
     - 37.90
     - 5.3
     - 90.3
     - 21.7
     - -33.3

A 10 mV ripple on the battery within the signal band therefore appears as about 0.22 mV at the input.

8. Plots
========

The ring frequency against the input with CLK running, at the three corners, is shown below. It is the table
that the sndr bench hands the model, from the run of section 5.

.. image:: ring_frequency.png

The output spectrum of the -6 dBFS sine at the worst corner, from the model in the same run, is shown below.
The dashed line marks the 10 kHz band.

.. image:: output_spectrum.png

The drawn counter front (steering network, G0, G1 and the Johnson end stage) is shown below.

.. image:: counter_front_layout.png

The plots and the row table are made by `make plots` from the results of a sign-off run, by
doc/plot_datasheet.py and doc/datasheet_rows.py.

9. Open items
=============

The items below are open, each with its figure in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - watchdog_under_range
     - restarts below about 0.3 V in (section 6.2), design review case R3-1
   * - vco_range_margin
     - the plan's margins of 52 MHz at 1.1 V and 11 MHz at 0.5 V missed at ss, 85 C, 1.5 V (51.52 MHz) and
       ff_hot (11.26 MHz), the specification's 50 and 12 MHz met (note on the VCO range at heat)
   * - sndr_56 (stretch)
     - missed at ss_cold (48.41 dB) and ff_hot (54.99 dB), met at tt (56.77 dB)
   * - counter_rate_200 (stretch)
     - 73 decode errors at -20 C and at 85 C, ss_cold
   * - vco_linearity
     - HD3 -54.70 dBc at ss_cold on the idle curve of the vco bench against the plan's -56 dBc
   * - crossings
     - HD2 -44.89 dBc at ss_cold with low passives against the plan's -50 dBc (crossings note)
   * - shifter_stall_oscillation
     - DR-14, the shifter's free oscillation at P = N with VR held, not fixed
   * - overrange_ramp, reset_pulse_width
     - not run
   * - ci_cpu_minutes
     - the clean-clone CI run of commit f008d0d took 76.0 minutes and 397.1 CPU-minutes against the aims of 30 and 180
