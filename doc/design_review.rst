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
     - PENDING
   * - DR-2
     - A frequency plan centred on tt puts ff_hot above 12 MHz at 0.5 V and
       leaves ss_cold under 1 MHz of margin at 1.1 V.
     - high
     - Degeneration, bleed and mirror ratio chosen from V-to-I and ring
       sweeps at the three corners against the corner budgets.
     - PENDING
   * - DR-3
     - V-to-I curvature cancelled at tt only, so HD2 and HD3 fail at
       ss_cold and SNDR comes out at 37 to 46 dB.
     - high
     - Linearity budget kept per corner and per block, ring compression from
       devices that track the input device.
     - PENDING
   * - DR-4
     - A 9.7 MHz sample clock cannot see a counter delay beyond half a period
       on a branch that fires four times in 256 counts.
     - high
     - tau measured at every PHI edge and judged against the window, sample
       instants placed just after PHI edges and end-stage events.
     - PENDING
   * - DR-5
     - The first code after reset takes the pre-release phase as reference
       and reads 384 LSB low.
     - high
     - Decoder reset released through two flip-flops on the falling CLK edge,
       DOUT zero until two phases are registered.
     - PENDING
   * - DR-6
     - An input above about 1.2 V drives the ring past 128 MHz and wraps to a
       low code.
     - medium
     - Ceiling on ITOP set from IREF.
     - PENDING
   * - DR-7
     - A seeded three-wave state keeps PHI toggling and passes a start-up row
       that looks only at the count.
     - high
     - settle_periods also requires exactly one wavefront, seeds of one,
       three and five wavefronts at 0.5 V and 1.1 V.
     - PENDING
   * - DR-8
     - Without a counter reset a wrong-parity power-up state counts down for
       up to 32 ring periods.
     - high
     - Asynchronous reset to zero from RST_N.
     - PENDING
   * - R2-1
     - The loop of sixteen inverters has a stable state with P = N
       alternating by stage, which power-up from 0 V can reach and no
       seeded case tried.
     - high
     - The ring latch must break that state. Start-up cases with P = N
       alternating and with VDD ramped from 0 V, at every corner.
     - PENDING
   * - R2-2
     - Early counting at ff_hot and 0.5 V (tau below the aperture) fails
       about 2% of samples, which the ramp rarely hits.
     - high
     - The ramp post script measures tau at every PHI edge at every corner
       and counts an edge outside the window as a coarse error.
     - PENDING
