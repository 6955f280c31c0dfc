Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification and the plan. They worked concrete cases through it and reported the faults they could show. A second reading of the plan added cases 11 and 12, and a second review of the built blocks added R11 to R15. A third review, after the loop ran on transistors, added R16 to R20, of which R17 to R19 are in the table. R16 and R20, and the review of the revised plan (R21 to R25), wait for the ring's redesign, and their misses stand in ``signoff/pending`` under ``random_jitter`` and ``vco_die_range``. The table keeps each failing case, its severity, the fix and the test or run that covers it. Figures name their bench and say whether they come from the schematic or the model. Where the part that the fix needs is not built yet, the case stands in ``signoff/pending`` and the table says what it waits for.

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
     - Logic bench (cocotb, RTL around the model's plant): ``target_in_band`` for each mode at 1.00, 1.03, 1.06, 1.09 and 1.11 of a band centre, ``band_gap`` (``cal_fail`` set), ``bands_out_of_order`` and ``bands_nearly_equal``. ``vco`` bench at typical over eight mismatch seeds: every seed keeps its bands in order (row ``bands_in_order``).
   * - R4
     - A 500 ns loop run could not show lock, and its jitter window held the settling tail.
     - serious
     - ``locked`` is measured from the phase error and code over the last 32 cycles of a settling run. Jitter, count and correction sign come from a second transistor run started settled.
     - ``loop`` bench (``locked``, ``dj_pp_ps``). Known-answer test: a decaying exponential reads its full amplitude in ``measure::dj_pp``. The locked run starts from open runs at its own step of 200 a cycle, because the settling run's coarser step makes the ring about 0.2 % slower. At typical the settling run locked, -0.83 ps mean over its last 32 of 156 cycles, and the ten cycles in lock gave 35.3 ps pp, because they start one code from the settling run's lock point (``deterministic_jitter`` in ``signoff/pending``).
   * - R5
     - The logic sampled the ``fb`` count and the comparator output on the edges where they change.
     - serious
     - Sample the Gray count on the falling ``ref`` edge with a ±1 tolerance, and hold q in an SR latch that changes only at the falling-edge decision.
     - The comparator holds q in its SR latch (``cmp`` bench). Logic bench: ``gray_count`` moves ``fb`` across the falling ``ref`` edge and checks the count and the lock flag. Logic reset test: ``unknown_outputs`` (row ``logic_reset``).
   * - R6
     - The slow corner missed 4.1 GHz on the plan's own numbers.
     - serious
     - Plan the ring with 10 % margin at each end and take the corner factors from the four-stage ring itself.
     - ``vco`` bench at each corner (rows ``range_low``, ``range_high``, ``band_overlap``). The doubled-wire rerun waits for ``make wires2x`` (pending).
   * - R7
     - A 1-LSB tracker diverges beyond about 340 ps of phase error, so relock failed at the fast corner.
     - serious
     - Geared acquisition (32, 16, 8, 4, 2, 1 LSB, 32 cycles each) on every start, and the divider reset released from the ring's ÷2 output.
     - Logic testbench: the gear sequence from gear 5 (``logic_tb``). Logic bench: ``gears_after_standby``. Model: ``relock_us``, the worst over restart phases and the comparator's seeds from the retained code, in the ``model`` bench at each corner (row ``relock``). The divider release from the ÷2 output: ``divider`` bench, five ``clk`` edges to the first ``fb`` after each release.
   * - R8
     - The loop run did not fit its CPU time.
     - serious
     - A settling run at 50 steps a cycle and a 25-cycle run at 200 steps a cycle, and a CPU budget for every bench.
     - ``loop`` bench prints the steps and CPU seconds of each run. The README records them with the CI wall time. The settling run has the ring, CML buffer, dividers, corrector and detector as one behavioural group fitted to the corner's transistor runs, and only ten cycles in lock run the whole deck on transistors. At typical the bench took 8,134 s of CPU and 46 minutes in the CI run of commit aea3a66. At slow the settling run stops on its step and on both repeats (``loop_cpu_budget`` in ``signoff/pending``).
   * - R9
     - DAC DNL at a unary carry multiplies the tracker dither, and no run saw it.
     - serious
     - A ``dac`` bench over eight seeds and the row ``dac_dnl``.
     - ``dac`` bench over eight mismatch seeds at each corner (row ``dac_dnl``), schematic.
   * - R10
     - Standby power could not see the logic, whose clock kept running.
     - minor
     - Gate the clocks of every module but ``standby_ctrl`` and ``regs``, and report the logic's share from the flow.
     - ``clock_gate`` (the kit's ICGx1 in synthesis) gates every module but ``standby_ctrl`` and ``regs``; the logic bench's ``standby`` cases check that the gate's enable falls after ``sleep`` in the entry order. The ``power`` bench prints the transistors' ``standby_mw`` and names the logic's share as not estimated, because that share comes from the flow, which is not built yet (pending).
   * - 11
     - Bands were planned to overlap by about 10 %, so a warming die can drive the code to 1023 in lock. Read one way, band search steps only in lock and the PLL stays on the rail. Read the other way, the band steps with the code still at the top and the output jumps by about 0.5 GHz, past what a 1-LSB tracker can follow.
     - serious
     - On a rail, step the band whatever the lock flag, load the new band's code of equal frequency, keep ``hold`` closed and the counter frozen until ``vf`` settles, then run the geared acquisition.
     - Logic bench: ``rail_band_step``, where the ring slows in lock until the code reaches 1023 and the band steps up and the loop relocks. The built bands overlap by 33.7, 33.5 and 36.3 % at typical, slow and fast without mismatch and by at least 26.1 % over eight seeds at typical (``vco`` bench, schematic), so the step lands well inside the next band.
   * - 12
     - At cold start C1 sits at 0 V. Band search sets only the code, so acquisition starts with ``vf`` far below ``vdac``, the gears run out long before ``vf`` arrives, and the loop diverges with no loss of lock seen.
     - serious
     - After band search, load the starting code and keep ``hold`` closed, with the pump off and the counter frozen, until ``vf`` settles. Then start the gears.
     - Logic bench: ``cold_start`` and ``cold_start_corner`` start with ``vf`` at 0 V, settle through ``hold`` and lock.
   * - R11
     - One ``pd`` net also switched off the DAC's bias, so in standby ``vdac`` fell to 0 V and the closed hold switch drained C1.
     - serious
     - Two power-down controls: ``sleep`` turns off the pump, PFD, comparators, ring, CML-to-CMOS buffer, dividers and corrector with their bias branches, while the DAC's compare copy, its bias and the reference stay on. ``pd`` turns off everything.
     - ``dac`` bench at each corner: DAC, hold switch, filter and bias at code 512, 5 µs with ``hold`` closed and ``sleep`` high, ``standby_vf_lsb`` (the move of ``vf``) and ``standby_ua``. ``power`` bench: ``standby_mw`` after the whole deck enters standby. Model: ``relock_us`` from the retained code. Logic bench: ``standby`` in each mode and ``power_down``.
   * - R12
     - The comparator's sampling capacitor takes charge from ``vf`` every cycle in proportion to its offset, which adds to the static phase error.
     - serious
     - The static-phase-error bench loads ``vf`` with the tracking comparator and draws the pump's and the comparator's mismatch on the same seed. The rebuilt comparator (four auto-zeroed stages and a latch) cuts its offset and its charge on ``vf``.
     - ``pfdcp`` bench over eight seeds at each corner (row ``static_phase_error``), schematic. The pump's servo compares the real UP source with the real DN sink, and the worst seed gave -5.05, -7.14 and -4.37 ps at typical, slow and fast, of which the comparator's share was at most 2.7 ps (``signoff sim`` of the bench at the three corners, commit bd658a0).
   * - R13
     - Band-leg mismatch was larger than the band overlap, so some dies had gaps or bands out of order.
     - serious
     - Band legs and the fine mirror degenerated like the DAC's sources, with a band step of 0.64 of the code's span. The ring's and the DAC's bias currents must share their reference for the ratio to hold on every seed.
     - ``vco`` bench at typical over eight mismatch seeds: least overlap (project row ``band_overlap_seeds``, at least 10 %) and ``bands_in_order``. Band search counts neighbours (R3). ``ib_vco`` takes the DAC's reference branch and is steered to vss under ``sleep``, so the band step and the code span share their reference offsets. The least overlap was 19.95 % with every seed's bands in order (``vco`` bench at typical, schematic, commit 53942ac). With ``ib_vco`` on a reference branch of its own a seed gave 2.7 %.
   * - R14
     - Comparator noise of one to two LSB makes the tracker wander, which adds jitter and breaks a narrow lock window.
     - serious
     - The comparator is rebuilt and sized for noise, its measured noise goes into the model's random jitter, and the lock window is set from it.
     - ``comparator`` bench at each corner: ``offset_lsb`` and ``noise_lsb`` over eight seeds, schematic. The ``model`` bench lists the comparator's share of ``random_jitter_ps``. Logic bench: ``comparator_noise`` keeps lock asserted and held with the measured noise.
   * - R15
     - The measured ring gain is above the plan, so the pump's fixed steps left little bandwidth margin.
     - serious
     - The model fits the ring gain of each band at each corner, and the pump setting for each band and mode comes from its fit (``rtl/pump_table.svh``, written by ``make model-table``), as the register block's reset values.
     - ``model`` bench at each corner: ``bandwidth_mhz`` and ``phase_margin_deg``, the worst over N = 12, 14 and 16 with the register's pump table (rows ``bandwidth`` and ``phase_margin``). Logic bench: ``pump_table`` reads the reset values. The ``loop`` and ``pfdcp`` benches read the same table.
   * - R17
     - The whole loop deck's operating point was asked for with ``ref`` and ``az_en`` low, where the tracking comparator's latch sits at its metastable point with floating gates and the ring at its balanced point clocks the dividers at mid-rail. The fast corner found no operating point.
     - serious
     - No loop or power deck asks for an operating point. Each run ramps the supply from 0 V with ``uic`` and the logic in reset, from the state of one power-up run held by clamps until the ramp is done. The comparator ties its stage gates, latch inputs and output to defined levels in sleep.
     - ``loop`` and ``power`` benches at each corner, schematic (see the README's results). Comparator, ``pfdcp`` and ``dcc`` benches at each corner after the sleep ties (note on the comparator's sleep ties).
   * - R18
     - The phase-step comparison started the model 9.7 LSB away from its own DAC, and the settling run's error rose for 21 cycles, which the model never does.
     - serious
     - The model takes ``vdac`` and ``idac`` at codes 0, 512 and 1023 and the run's ring line, and starts from the run's ``vf - vdac``. The rise was the start: ``vf`` was set to the open run's mean ``vdac``, which the comparator's kick after each decision lifts by 3 to 9 mV, so the tracker slewed 1 LSB a cycle for 14 to 36 cycles. ``vf`` now starts at ``vdac`` as read 50 ps before each falling ``ref`` edge. A 5 ps step runs beside the settling run for the model's linear loop.
     - ``loop`` bench at each corner: ``step_error_pct``, ``step_code_error_lsb`` and the ``small_`` figures of the 5 ps step, schematic.
   * - R19
     - The deterministic jitter of 35 ps was a code walk: the ten transistor cycles started at the fitted code, not where the settling run had locked.
     - serious
     - The transistor runs start from the settling run's last state (code, ``vf``, C1 and phase), and ``dj_pp_ps`` is taken only over a window that passes the lock measurement. The runs 10 ps late and early are judged against their own start code.
     - ``loop`` bench at each corner: ``window_locked``, ``window_code_min`` and ``window_code_max`` beside ``dj_pp_ps``, schematic.
