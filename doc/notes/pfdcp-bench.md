# Static phase error over mismatch seeds

The `pfdcp` bench finds, for each of eight mismatch seeds, the `fb` skew at which the charge into `vf` over a reference cycle is zero, with the pump and the tracking comparator acting together. It holds the bias, PFD, pump, pump buffer, loop filter, hold switch and tracking comparator on transistors, wired as in `spice/pll_core.spice`. Every logic line comes through a kit buffer, `q` drives a kit buffer, and `vdac` comes from a source behind 12 kΩ, as the DAC's compare copy drives it. Each seed is its own ngspice process, with `delvtrand` drawn on every FinFET of the deck from that seed.

## Lock point

The loop locks where the code brings the mode's band to its target, so the ring's gain enters only through that code. The bench takes the band's frequencies at codes 0, 512 and 1023 and `vdac` at codes 0 and 1023 from the `vco` bench at the same corner, finds the code of the target and sets `vf` to `vdac` at that code. In lock `vf` then sits at that level plus the comparator's offset, and the tracker dithers around it. The mean charge into `vf` must be zero whatever the gain, so the gain does not scale the error.

| Corner | Mode | Band | Code | `vf` |
|---|---|---|---|---|
| typical | 3.5 GHz, N = 14 | 3 | 312.5 | 266.1 mV |
| slow | 4.0 GHz, N = 16 | 4 | 348.5 | 315.2 mV |
| fast | 3.0 GHz, N = 12 | 2 | 607.8 | 291.7 mV |

The band figures come from `signoff sim signoff/giga_retain.toml vco` at each corner on this branch (schematic, no mismatch). The pump runs at `icp` = 1 (25 µA), as the loop bench does.

## Method

- The operating point is taken asleep and the pump's servo settles from power-down for 100 ns with `ref` held high (see pump-operating-point.md).
- One auto-zero cycle follows, then fifteen measured cycles. Each has its own `fb` skew, from -21 to +21 ps in 3 ps steps, and its own `vf - vdac`, from +15 to -15 mV with 1.5 mV steps within ±6 mV.
- Zero-volt probes in each tap of `vf` give the charge that the pump, the comparator and the other taps (pump buffer input and hold switch) put into `vf` in each cycle, from 1 ns before a `ref` edge to 1 ns before the next. A cycle whose tap charges do not add up to the filter's charge fails the seed.
- The comparator's threshold lies halfway between the two ladder inputs where its decisions change. Its charge per cycle is fitted as a constant, a term in the `vf - vdac` that its sampling capacitor saw before the cycle and a term in its decision. In lock the tracker dithers around the threshold, so the comparator's charge is the fit at the threshold with the decision term averaged out.
- The pump's charge against the skew is the broken line through the fifteen points. The static phase error is the skew at which it cancels the comparator's and the other taps' charge. The comparator's share is the change of that skew when the comparator's charge is left out.

The procedures are in `tcl/static_phase.tcl` with known-answer tests in `tests/static_phase.test`. The skew is measured at the PFD's `ref` and `fb` pins at `vdd`/2, and a positive error means `fb` is late.

## Results

Figures from the schematic (transistors) with mismatch. The typical column comes from the bench run in the scratch environment of this branch before the release window was added, which changes no measured cycle. The slow column comes from `signoff sim signoff/giga_retain.toml pfdcp --corner slow`. In the same run at fast, seed 6 stopped with "timestep too small" 67 ps after a falling `ref` edge, inside the 5 ps window of a latch decision, so the bench gave no figure and seeds 7 and 8 did not run. The fast column holds the bench's own analysis of seeds 1 to 5 from that run's tables.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| static_phase_error_ps, seeds 1, 2, 3, 5, 6, 7 | 2.89, -6.17, 8.64, 3.75, -6.65, -4.75 | 1.43, -5.34, 11.40, 4.93, -7.61, -8.03 | 1.03, -6.36, 6.82, 3.40, not run, not run |
| seeds 4 and 8 | beyond +21 and -21 ps | charge not rising between +14 and +17 ps, and beyond the measured skews | 4 beyond the measured skews, 8 not run |
| comparator_share_ps, worst of the six | -3.06 | -4.86 | -2.45 (seeds 1, 2, 3, 5) |
| comparator_offset_mv, range of the six | -7.58 to +7.67 | -9.86 to +7.71 | -5.81 to +0.26 (seeds 1, 2, 3, 5) |
| pump_error_ps (pump alone), range of the six | -9.54 to +8.41 | -11.41 to +11.31 | -4.16 to +6.57 (seeds 1, 2, 3, 5) |
| leakage_share_ps, worst of the six | 0.22 | 0.24 | 0.25 (seeds 1, 2, 3, 5) |
| cpu_s, eight seeds | 828 | 770 | 406 for seeds 1 to 5 and 39 for seed 6 until it stopped |

The row misses at typical and slow on seeds 4 and 8, and at fast on seed 4. The comparator's share stays within 5 ps on every seed measured, and the leakage share within 0.3 ps. The pump alone puts -0.47 fC into `vf` at zero skew on seed 4, so `fb` would have to lag by about 19 ps. A rerun of seed 4 with the mismatch of the `cp` cell set to zero (each draw kept but multiplied by 0, so every other device keeps its own value) gave a pump-alone error of 1.4 ps, and the same with the PFD's mismatch set to zero gave 18.4 ps. The error therefore lies in the pump cell itself and not in the PFD. A pump buffer with four times the fins in its input pairs and loads cut the seed's `dump` offset from -16.4 to -9.9 mV but left the error at 18.5 ps, so the buffer's offset is not the cause either. That change was not kept. The charge is far more than the 7.4 % current sigma of the earlier scratch Monte Carlo times the 41 ps reset pulse would give, and the cause inside the pump is not found yet.

## CPU

The pump's charge needs a breakpoint every picosecond across each pulse (see pfdcp-timestep.md), and that window costs about two thirds of the 14,400 points of a seed. A seed takes 95 to 111 s of CPU at typical, so eight seeds take about 14 minutes, over the 10 minutes that the bench is given. In CI the seeds run side by side in eight processes.
