.. ===========================================================================
.. design_review.rst         Review findings and their coverage
.. ===========================================================================

=======================
Filca design review
=======================

1. Findings on the plan
=======================

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. They worked concrete cases by hand and reported
the faults below, which were fixed in the plan before the blocks were
designed. A second reading of the plan added cases R2-1 and R2-2. The table
gives each failing case, its severity, the fix and the test or run that covers
it now. "Later" names coverage that does not exist yet, and every such item
stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 24 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A PMOS-input StrongARM rests with both outputs low, so a NAND SR latch
       is forced to 1/1 after the falling CLK edge and every code reads 0.
     - high
     - NOR SR latch, decision held from one decision to the next.
     - Row sampler_decisions (bench sampler, three corners, +-20 mV at 0.2 V and VDD/2 common mode, 32 checks through each CLK-low half). Row sampler_held_in_ramp (ramp post script, all sixteen outputs from 5 ns before to 5 ns after each falling CLK edge). The sampler has a NOR latch.
   * - DR-2
     - A frequency plan centred on tt puts ff_hot above 12 MHz at 0.5 V and
       leaves ss_cold under 1 MHz of margin at 1.1 V.
     - high
     - Degeneration, bleed and mirror ratio chosen from V-to-I and ring
       sweeps at the three corners against the corner budgets.
     - Sweeps sizing/sweep_vtoi.py and sizing/sweep_ring.py at the three corners, and the vco bench at every corner and at both ends of supply and temperature (rows vco_min_input, vco_max_input and their crossing rows). The top end is ss at 85 C and 1.5 V, where a 13 um mirror diode gives 51.52 MHz. The plan's 52 and 11 MHz margins are missed (pending, note on the VCO range at heat).
   * - DR-3
     - V-to-I curvature cancelled at tt only, so HD2 and HD3 fail at
       ss_cold and SNDR comes out at 37 to 46 dB.
     - high
     - Linearity budget kept per corner and per block, ring compression from
       devices that track the input device.
     - The vco bench prints hd2_dbc, hd3_dbc and a static-curve SNDR estimate at every corner. The first circuit missed the budget (HD2 -34.5 dBc at ss_cold, vco bench in the CI run of commit c23c167), and the revision reviewed in section 3 resized the V-to-I and the ring. HD2 now meets -50 dBc at every corner, and HD3 misses -56 dBc at ss_cold, by 0.57 dB after three recorded attempts (frequency-plan note section 4.4) and by 1.30 dB since the mirror diode was narrowed for the range at heat (pending). The sndr row judges the model at every corner.
   * - DR-4
     - A 9.7 MHz sample clock cannot see a counter delay beyond half a period
       on a branch that fires four times in 256 counts.
     - high
     - tau measured at every PHI edge and judged against the window, sample
       instants placed just after PHI edges and end-stage events.
     - counter_rate command bench: four seeded windows through the end-stage events (counts 64, 128, 192 and the wrap), tau at every PHI edge from the stage-0 crossing against a window from the sampler aperture to half a period less aperture and skew, codes sampled at the end-stage edges, and the toggling bit checked against the Gray sequence. With the drawn front of commit 7abc95c, its devices doubled for the extracted wiring, it is met (0 errors in 16 runs, tau up to 3.06 ns against a window of 3.22 to 3.41 ns, signoff sim of the row). The planted fault front_clk7_slow (the clk7 branch's gate lengthened) is caught by the front's own row counter_front_sequence in signoff/counter_front.toml.
   * - DR-5
     - The first code after reset takes the pre-release phase as reference
       and reads 384 LSB low.
     - high
     - Decoder reset released through two flip-flops on the falling CLK edge,
       DOUT zero until two phases are registered.
     - The decoder releases its reset through two flip-flops on the falling CLK edge and holds DOUT at zero until two phases are registered. The ramp bench releases RST_N 0.3 us into a CLK-high phase. The decoder's self-checking bench, which releases it in both windows, is not built yet (pending).
   * - DR-6
     - An input above about 1.2 V drives the ring past 128 MHz and wraps to a
       low code.
     - medium
     - Ceiling on ITOP set from IREF.
     - The ITOP ceiling in filca_vtoi. The vco bench prints f_vdd_mhz at every corner (80.8 to 106.8 MHz, frequency-plan note section 4.4), above f at 1.1 V at every corner. The 1.0 to 1.4 V ramp at ff_hot has not been run yet (pending).
   * - DR-7
     - A seeded three-wave state keeps PHI toggling and passes a start-up row
       that looks only at the count.
     - high
     - settle_periods also requires exactly one wavefront, seeds of one,
       three and five wavefronts at 0.5 V and 1.1 V.
     - startup command bench: seeds of one, three and five wavefronts at 0.5 V and 1.1 V, settle_periods requires one wavefront in stage order as well as an upward count. Rows startup and wave_decay (three and five wavefronts with no reset, judged on the ring alone).
   * - DR-8
     - Without a counter reset a wrong-parity power-up state counts down for
       up to 32 ring periods.
     - high
     - Asynchronous reset to zero from RST_N.
     - Asynchronous reset in filca_tff and filca_dff from RST_N. The startup bench seeds master and slave of every flip-flop at random, so states with the wrong parity and illegal Johnson states occur, and releases RST_N at a seeded ring phase.
   * - R2-1
     - The loop of sixteen inverters has a stable state with P = N
       alternating by stage, which power-up from 0 V can reach and no
       seeded case tried.
     - high
     - The ring latch must break that state. Start-up cases with P = N
       alternating and with VDD ramped from 0 V, at every corner.
     - Fixed at the cause with RST_N clearing n0 and n1 (the note on the ring latch-up gives the failing run). The latch alone could not break the state without holding three waves. The startup bench runs the P = N state and a VDD ramp from 0 V at 0.5 V and 1.1 V at every corner, as row power_up.
   * - R2-2
     - Early counting at ff_hot and 0.5 V (tau below the aperture) fails
       about 2% of samples, which the ramp rarely hits.
     - high
     - The ramp post script measures tau at every PHI edge at every corner
       and counts an edge outside the window as a coarse error.
     - The ramp post script measures tau at every PHI edge at every corner and adds each edge outside the window to coarse_errors (also printed as tau_errors).


2. Review of the ring clear
===========================

Clearing two ring nodes from RST_N changed the plan, so the change was reviewed the same way, with only the specification, the plan and a description of the
change. The review worked the cleared state through from every starting state and found it unique with one
wavefront (it leaves from stage 1, which the note was corrected to say). It also found that the clear holds
its nodes below 0.12 V at the ceiling current, and that the release meets the decoder's reset sequence. The faults found are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 24 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RC-1
     - With RST_N low from the first instant, the asynchronous counter reset and the clear wipe every seeded
       state before it acts, so the start-up cases show nothing about three waves, P = N or illegal Johnson
       states.
     - high
     - Seeded cases now start at the full supply with RST_N high, run two ring periods, and then take a
       1 us RST_N pulse. Three and five wavefronts are also seeded with no reset at all and judged on the
       ring alone.
     - startup command bench, rows startup, power_up and wave_decay, at every corner.
   * - RC-2
     - No minimum RST_N low width. A 100 ns pulse at 0.5 V on ss_cold (2.5 MHz) clears only four of the
       eight positions and can leave several edges, or the P = N state, in the ring.
     - medium
     - RST_N has a minimum low width of 1 us, also after the supply reaches 1.5 V, stated in the port
       description.
     - The startup bench uses exactly the minimum width. Cases with 30, 100 and 300 ns pulses at 0.5 V on
       ss_cold have not been run (pending).
   * - RC-3
     - The clear devices add about 0.5 fF to each ring node, which pulls f at 1.1 V on ss_cold below the
       specification's 50 MHz.
     - low
     - It did, in the vco bench (49.77 MHz). The mirror gain was raised from 3 to 3.2 by a narrower diode.
     - Row vco_max_input at every corner.


3. Review of the revision after the first circuit
=================================================

The revision of the plan after the first whole circuit (its section on that revision) was reviewed in the
same way, by one reviewer with the specification, the plan and the circuit as built with its sweep tables.
The reviewer worked the cases below in numbers from those tables. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 24 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-9
     - A constant pre-bias through the input device stops the ring below about 0.7 V, because the sink
       leaves saturation while the return into the mirror diode does not.
     - critical
     - No pre-bias. The input device, degeneration, mirror copies, bleed and ring NMOS were resized from
       the V-to-I and ring sweeps to balance the corners.
     - Row vco_min_input (vco bench, f at 0.5 V inside 2 to 12 MHz at every corner). The attempts are
       recorded in the frequency-plan note.
   * - DR-10
     - More load current in the level shifter leaves PHI stuck at the lowest rail, where one mirror unit
       carries only 0.93 to 2.3 times the input pair's current.
     - critical
     - The loads are starved by a quarter of a mirror unit, so the lowest-rail contest stays below one
       unit. The extra current comes from a boost that turns on only after the latch has flipped, fed
       from two mirror units rather than from VDD, and the Schmitt output moved to outb. A set-reset
       latch arms each boost only after the other side has risen (the note on the extra PHI edges at
       ff_hot).
     - Row counter_rate (16 runs, -20 and 85 C, eight mismatch samples at ss_cold) and the project's
       row phi_lowest_input (phi bench, 0.45 V in, every corner, eight mismatch samples), both met on
       the drawn front of commit 7abc95c (signoff sim of each row).
   * - DR-11
     - A ring of weak-inversion inverters needs about 43 times today's widths and several times the
       48 uA ceiling, over the supply-current row.
     - major
     - The example was dropped. Each lever was priced from the sweeps against the ring's current budget
       and the ceiling before any resizing.
     - Sweeps sizing/sweep_ring.py and sizing/sweep_vtoi.py, swept again for the resized devices, and the
       attempts in the frequency-plan note. Row supply_current.
   * - DR-12
     - The run-time budget left out a new bench and two-core machines. CI's runs added up to 136
       CPU-minutes.
     - moderate
     - No slow-case mismatch bench, because the slow case of the counter window holds by a factor of
       about twenty (the sampler-offset note). counter_rate runs four seeded windows through the
       end-stage events instead of 136 edges from zero. Faults are aimed at the front's short bench.
     - The clean-clone CI time and the summed run times, recorded in the run-time note.

4. Review of the boost latch and the doubled front
==================================================

Two changes that the plan does not describe were reviewed in the same way, by one reviewer with the
specification, the plan and the circuit of commit 7abc95c: the level shifter's set-reset latch, which arms
each boost (the note on the extra PHI edges at ff_hot), and the counter front's devices doubled for the drawn
wiring (the note on counter_rate with the drawn front). The reviewer ran short benches and direct ngspice
decks in a separate copy, and the figures below are from those runs unless the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 24 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-13
     - The outa sensor trips below the level at which the boost device of outb turns off (1.18 against
       1.59 V at ff_hot, 0.97 against 1.14 V at ss and 1.95 V, DC sweeps of each device alone). The boost of
       outb therefore fires against the held-low outb for about 20 ns after arming, and pushes it to 0.16 to
       0.21 V in steady running and 0.29 to 0.38 V at the first crossing (ff_hot), against a Schmitt rising
       threshold of 1.08 to 1.30 V.
     - medium
     - No circuit change. The shifter's comments and notes no longer claim that the sensor sits above VDD
       less a boost threshold, and give the margin.
     - Row phi_lowest_input at every corner, met at commit 7abc95c, and the reviewer's phi runs at ss_cold
       with VDD at 1.95 V, at -20 and 85 C, and at ff with 1.5 V, eight samples each, with no edge error.
   * - DR-14
     - With stage 0 held at P = N near VR and the ring stalled, the shifter runs as a relaxation oscillator:
       110 PHI edges in 950 ns at tt, 1.8 V and VR = 0.45 V (59 at 1.5 V, 1 at ss_cold, none at ff_hot).
       The shifter before the latch gave 74 and 46 edges and more at VR = 0.40 V. The counter then keeps
       counting in a stall, so a watchdog that looks for a phase advance below 2 MHz would not fire.
     - medium
     - Not fixed. The latch narrows the stall's range but does not remove it.
     - The start-up bench's watchdog restart case holds the whole circuit at P = N from a dip's end and
       counts PHI edges in the stall (9 to 11 at the three corners, in pairs after each CLK edge, from the
       samplers' kickback, with no free oscillation). The watchdog judges two codes in a row and restarts
       that stall at every corner (row watchdog_restart, note on the watchdog restart case). The decoder
       bench's phi_stall_tt case shows that the free oscillation of this finding would still hide a stall
       from the watchdog. No supply dip tried left the ring at P = N. Listed in signoff/pending as
       shifter_stall_oscillation.
   * - DR-15
     - The phase buffer grew 1.5 times while its gate load doubled, so phib falls more slowly and the
       equaliser that keeps a rising pulse off a clk line left low shuts later.
     - low
     - No circuit change.
     - Row counter_rate (real PHI from the shifter, ss_cold, 16 runs), met with 0 errors at commit 7abc95c,
       row counter_sequence at every corner in CI, and the reviewer's counter run at ff_hot (0 errors,
       tau 0.36 to 0.70 ns).
   * - DR-16
     - PHI carries about 2.5 um more gate with its driver unchanged, which slows PHI's edges and
       overshoots it by about 0.1 V at ff_hot.
     - low
     - No circuit change. The slower edge is part of tau.
     - Row counter_rate as for DR-15. The supply current with both changes is 40.6 uA at tt (the
       reviewer's current run) against the row's 100 uA.

5. Review of the ring watchdog
==============================

The watchdog of the plan's section on the ring's reliability was built with a changed stall rule, and the
core reset gained a gate for its restart (filca_reset_gate). One reviewer with the specification, the plan and
the changed files of commit 1c29ae2 reviewed both in the same way. The reviewer ran its own Icarus benches of
the decoder RTL, the start-up bench's restart case at tt and 1.1 V in, and the vco bench's circuit at 0, 0.3
and 0.45 V in, all on the schematic. A restart case at 0.8 V in was stopped unfinished after 44 minutes, so
whether the kickback can move the count on both CLK edges there is not known.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 24 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - Below the input range the bleed alone drives the ring, at 1.16 / 1.66 / 1.28 MHz at 0 V in and
       1.17 / 1.75 / 1.81 MHz at 0.3 V in (ss_cold / tt / ff_hot). A steady ring at 1.50 MHz or less trips
       the watchdog, so such an input restarts the ring every four samples, and DOUT reads 18, 0, 0, 0 in
       turn at 1.16 MHz. Two samples of that ring add up to about 37 LSB against 30 to 32 LSB for the held
       stall, so no threshold on the sum separates them with margin.
     - medium
     - Not fixed. Inside the input range the slowest ring runs at 3.21 MHz with CLK running (ss_cold, 51 LSB
       a sample), far from the trip. Raising the bleed above 2 MHz at 0 V in at every corner, or a stall sign
       that the kickback does not move, are the ways open.
     - The reviewer's logic sweep (restart at 1.50 MHz and below, none from 1.55 MHz) and vco runs. Listed in
       signoff/pending as watchdog_under_range, and stated in the datasheet.
   * - R3-2
     - A steady ring between 126.5 and 129.5 MHz trips the watchdog, because codes near -24 LSB modulo 2048
       pass both tests, while the plan's budget for f at VIN = VDD is under 128 MHz.
     - low
     - No change. f at VDD reaches 120.19 MHz on ff with low passives at -20 C and 1.95 V (crossings note,
       section 3.2), 6.3 MHz below the trip, and the datasheet states the 126.5 MHz limit.
     - The vco bench's f_vdd_mhz at every corner and supply and temperature pair in CI, and the decoder
       bench's overrange_127MHz case.
   * - R3-3
     - The restart is high for exactly one sample period, the same 1 us as the minimum RST_N pulse, and
       shorter RST_N pulses have not been run.
     - low
     - No change. The restart case passes at this width on transistors at every corner.
     - Row watchdog_restart (start-up bench, three corners). Short RST_N pulses stay listed in
       signoff/pending as reset_pulse_width.

The reviewer confirmed the stall rule on codes (restarts for 24/8, 26/6, -8/-24, 16/16 and 0/0, none for
24/25, 41/7 and 32/32), no restart while RST_N is low or fewer than two codes after its release, a restart every
four samples in a persistent stall, a core reset that leaves exactly one wavefront, and the held stall
restarted at tt and 1.1 V in (8 PHI edges in the stall, first right code 7.60 sample periods after it).
