# Static phase error over mismatch seeds

The `pfdcp` bench finds, for each of eight mismatch seeds, the `fb` skew at which the charge into `vf` over a reference cycle is zero, with the pump and the tracking comparator acting together. It holds the bias, PFD, pump, pump buffer, loop filter, hold switch and tracking comparator on transistors, wired as in `spice/pll_core.spice`. Every logic line comes through a kit buffer, `q` drives a kit buffer, and `vdac` comes from a source behind 12 kΩ, as the DAC's compare copy drives it. Each seed is its own ngspice process, with `delvtrand` drawn on every FinFET of the deck from that seed.

## Lock point

The loop locks where the code brings the mode's band to its target, so the ring's gain enters only through that code. The bench takes the band's frequencies at codes 0, 512 and 1023 and `vdac` at codes 0 and 1023 from the `vco` bench at the same corner, finds the code of the target and sets `vf` to `vdac` at that code. In lock `vf` then sits at that level plus the comparator's offset, and the tracker dithers around it. The mean charge into `vf` must be zero whatever the gain, so the gain does not scale the error.

| Corner | Mode | Band | Code | `vf` |
|---|---|---|---|---|
| typical | 3.5 GHz, N = 14 | 3 | 312.5 | 266.1 mV |
| slow | 4.0 GHz, N = 16 | 4 | 348.5 | 315.2 mV |
| fast | 3.0 GHz, N = 12 | 2 | 607.8 | 291.7 mV |

The band figures come from `signoff sim signoff/giga_retain.toml vco` at each corner on this branch (schematic, no mismatch). The pump runs at the setting that the register block resets to for that mode and band, read from the pump table (`rtl/pump_table.svh`). It is `icp` = 0 (12.5 µA) at all three.

## Method

- The operating point is taken asleep, and the pump's servo and the comparator's `vb` settle from power-down for 400 ns with `ref` held high (see the notes "Pump operating point did not converge" and "Comparator decided one way only on seed 1").
- One cycle settles the comparator's first decision and the next runs the PFD at the first skew. Six measured cycles follow. Each has its own `fb` skew (-16, -6, -2, 2, 6 and 16 ps) and its own `vf - vdac` (4, 0.6, -0.2, -4, -0.6 and 2 mV).
- Zero-volt probes in each tap of `vf` give the charge that the pump, the comparator and the other taps (pump buffer input and hold switch) put into `vf` in each cycle, from 1 ns before a `ref` edge to 1 ns before the next. A cycle whose tap charges do not add up to the filter's charge fails the seed.
- The comparator's threshold lies halfway between the two ladder inputs where its decisions change. Its charge per cycle is fitted as a constant, a term in the `vf - vdac` that its sampling capacitor saw before the cycle and a term in its decision. In lock the tracker dithers around the threshold, so the comparator's charge is the fit at the threshold with the decision term averaged out. The ladder's order keeps the input before a cycle apart from its decision, so the fit can tell the two terms apart.
- The pump's charge against the skew is the broken line through the six points. The static phase error is the skew at which it cancels the comparator's and the other taps' charge. The comparator's share is the change of that skew when the comparator's charge is left out.
- A seed fails when its `vb` moves by more than 1 mV in the 20 ns before `ref` starts. The run fails when a seed's `sink_gate` moves by more than 0.1 mV in that time, when `steer` sits more than 20 mV from `vf`, or when `dump` sits more than 30 mV from `vf` at the first measured cycle.

The procedures are in `tcl/static_phase.tcl` with known-answer tests in `tests/static_phase.test`. The skew is measured at the PFD's `ref` and `fb` pins at `vdd`/2, and a positive error means `fb` is late.

## Results

Figures from the schematic (transistors) with mismatch, from `signoff sim signoff/giga_retain.toml pfdcp --corner NAME` on this branch with the bench and cells as committed with this note, `icp` = 0. The pump's servo compares `steer` with `dump` (see the note "Whole deck had no operating point with the steering-node servo").

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| static_phase_error_ps, seeds 1 to 4 | -3.070, -0.119, -3.237, -2.991 | -4.416, -1.086, -4.493, -3.922 | no figure, -0.096, -2.303, -2.426 |
| static_phase_error_ps, seeds 5 to 8 | 2.375, -4.318, -0.124, 1.916 | 1.103, -8.428, -1.653, 0.813 | 2.672, -4.149, 0.171, 2.790 |
| static_phase_error_ps, worst | -4.318 (seed 6) | -8.428 (seed 6) | -4.149 (seed 6), seed 1 gives none |
| pump_error_ps (pump alone), range | -3.709 to 3.453 | -6.760 to 3.263 | -3.475 to 3.820 (seeds 2 to 8) |
| comparator_share_ps, worst | -1.375 | -2.457 | -1.395 |
| comparator_offset_mv, range | -0.005 to 1.375 | 0.032 to 1.492 | -0.035 to 0.109 (seeds 2 to 8) |
| leakage_share_ps, worst | 0.297 | 0.297 | 0.264 |
| vb_drift_mv, worst | 0.186 | 0.572 | 0.005 |
| steer_error_mv, worst | 13.90 | 15.62 | 9.24 |
| dump_error_mv, worst | 11.45 | 11.37 | 11.26 |
| tran_points, eight seeds | 50,592 | 54,424 | 44,416 |
| cpu_s, eight seeds | 415.7 | 498.2 | 374.1 |

The row is met at typical and slow on every seed, with the worst seed at -8.4 ps against ±15 ps. At fast seeds 2 to 8 stay within 4.2 ps, but seed 1 gives no figure, so the bench fails there. Sorted by input from -4 to 4 mV, its tracking comparator's decisions read 0, 0, 0, 0, 1, 0, which no threshold explains. Its `vb` had settled at 215.4 mV before `ref` started and sagged to 187 mV in the first cycle, against 332 and 286 mV on seed 2 (see the note "Comparator decided one way only on seed 1"). The pump alone stays within ±6.8 ps, the comparator adds -0.7 to -2.5 ps and the leakage of the other taps under 0.3 ps. With the servo on `dump`, `steer` carries the buffer's offset, so `steer_error_mv` now follows `dump_error_mv`. Seed 1 carries the largest comparator offset at typical and slow, because its comparator's `vb` sits lowest. Its threshold lies between the ladder's 0.6 and 2 mV inputs, so the offset figure is known only to within ±0.7 mV, which moves its error by about 0.3 ps.

## CPU

The bench takes 44,000 to 55,000 points and 374 to 498 s of CPU a corner for the eight seeds, within the 10 minutes that it is given. The CPU of one run varies by about 5 % with the load on the machine. The first version took 770 to 828 s. The cut came from six measured cycles in place of fifteen, one settling cycle less, and paced steps in place of most breakpoints (see the note "Pump charge strayed with the time step"). The 400 ns wake costs about 600 points a seed, because the step may grow to 1 ns there. In CI the seeds run side by side in eight processes.
