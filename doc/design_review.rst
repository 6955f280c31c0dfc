Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification and the plan. They worked concrete cases through it and reported the faults they could show. A second reading of the plan added cases 11 and 12. The table keeps each failing case, its severity, the fix and the test or run that covers it. Where the part that the fix needs is not built yet, the case stands in ``signoff/pending`` and the table says what it waits for.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A VDD-referenced ``vdac`` of 0.40 to 0.70 V lay outside the pump's 0.15 to 0.55 V, and the ring lost its swing near code 0.
     - serious
     - Two mirrored copies of the code current: one into a grounded resistor with a pedestal (``vdac`` about 0.18 to 0.42 V), one added to the band's coarse tail current.
     - ``vco`` bench at each corner: ``vdac_mv_0``, ``vdac_mv_1023`` and every band oscillating at codes 0, 512 and 1023 (``bands_oscillating``). ``pump`` bench: UP and DN current over 0.15 to 0.55 V at each corner.
   * - R2
     - The VDD-referenced DAC reversed the loop's sign, so the code ran to a rail.
     - serious
     - The R1 change makes every sign conventional (``fb`` late, UP, ``vf`` up, q = 1, code up, ring faster).
     - ``loop`` bench: transistor runs started at +10 ps and -10 ps print ``code_move_plus`` above zero and ``code_move_minus`` below zero. Logic test: q = 1 for 10 cycles raises the code by 10.
   * - R3
     - Band search could end on a band that cannot reach the target, and ``cal_fail`` was never set.
     - serious
     - Count the chosen band and its neighbour, keep the nearer, count it at codes 0 and 1023, flag ``cal_fail`` only when the target lies outside both.
     - Waits for ``band_search`` and the logic bench (pending).
   * - R4
     - A 500 ns loop run could not show lock, and its jitter window held the settling tail.
     - serious
     - ``locked`` is measured from the phase error and code over the last 32 cycles of a settling run. Jitter, count and correction sign come from a second transistor run started settled.
     - ``loop`` bench (``locked``, ``dj_pp_ps``). Known-answer test: a decaying exponential reads its full amplitude in ``measure::dj_pp``. The locked run starts from open runs at its own step of 200 a cycle, because the settling run's coarser step makes the ring about 0.2 % slower. The model's residue at the window start waits for the model (pending).
   * - R5
     - The logic sampled the ``fb`` count and the comparator output on the edges where they change.
     - serious
     - Sample the Gray count on the falling ``ref`` edge with a ±1 tolerance, and hold q in an SR latch that changes only at the falling-edge decision.
     - The comparator holds q in its SR latch (``cmp`` bench). The count path waits for ``lock_detect`` and the logic bench (pending).
   * - R6
     - The slow corner missed 4.1 GHz on the plan's own numbers.
     - serious
     - Plan the ring with 10 % margin at each end and take the corner factors from the four-stage ring itself.
     - ``vco`` bench at each corner (rows ``range_low``, ``range_high``, ``band_overlap``). The doubled-wire rerun waits for ``make wires2x`` (pending).
   * - R7
     - A 1-LSB tracker diverges beyond about 340 ps of phase error, so relock failed at the fast corner.
     - serious
     - Geared acquisition (32, 16, 8, 4, 2, 1 LSB, 32 cycles each) on every start, and the divider reset released from the ring's ÷2 output.
     - Logic test: the gear sequence from gear 5. Relock over restart phases waits for the model (pending).
   * - R8
     - The loop run did not fit its CPU time.
     - serious
     - A settling run at 50 steps a cycle and a 25-cycle run at 200 steps a cycle, and a CPU budget for every bench.
     - ``loop`` bench prints the steps and CPU seconds of each run. The README records them with the CI wall time.
   * - R9
     - DAC DNL at a unary carry multiplies the tracker dither, and no run saw it.
     - serious
     - A ``dac`` bench over eight seeds and the row ``dac_dnl``.
     - ``dacsweep`` bench gives the DNL without mismatch. The seeded ``dac`` bench waits (pending).
   * - R10
     - Standby power could not see the logic, whose clock kept running.
     - minor
     - Gate the clocks of every module but ``standby_ctrl`` and ``regs``, and report the logic's share from the flow.
     - Waits for ``standby_ctrl``, the ``power`` bench and the flow (pending).
   * - 11
     - Bands overlap by about 10 %, so a warming die can drive the code to 1023 in lock. Read one way, band search steps only in lock and the PLL stays on the rail. Read the other way, the band steps with the code still at the top and the output jumps by about 0.5 GHz, past what a 1-LSB tracker can follow.
     - serious
     - On a rail, step the band whatever the lock flag, load the new band's code of equal frequency, keep ``hold`` closed and the counter frozen until ``vf`` settles, then run the geared acquisition.
     - Rule written into the logic's description. Waits for ``band_search``, ``lock_detect`` and the logic bench (pending).
   * - 12
     - At cold start C1 sits at 0 V. Band search sets only the code, so acquisition starts with ``vf`` far below ``vdac``, the gears run out long before ``vf`` arrives, and the loop diverges with no loss of lock seen.
     - serious
     - After band search, load the starting code and keep ``hold`` closed, with the pump off and the counter frozen, until ``vf`` settles. Then start the gears.
     - Rule written into the logic's description. The logic bench's cold-start case starts with ``vf`` at 0 V. Waits for the sequencer and the logic bench (pending).
