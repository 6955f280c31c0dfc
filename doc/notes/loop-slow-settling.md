# Loop settled slower than the model and stopped at fixed edges

## What was seen

The loop bench in its two-run form ran at typical and slow with `signoff sim` on the merge of the pump, bias and loop branches (commit bd658a0 with the pfdcp fix). Neither corner printed figures.

- Typical. The settling run (behavioural ring group, 105 cycles from a 40 ps step) ran through in 1,492 s of CPU but did not lock. The error rose from 44 to 67 ps over the first 25 cycles, then fell by about 0.7 ps a cycle and was 9.6 ps at cycle 91 and 2.6 ps at cycle 103, so the last 32 cycles were not all within 10 ps. The run started in lock stopped with "timestep too small" at 31.486 ns, its eighth ref edge, and its repeat at a trtol of 1 stopped at the same time.
- Slow. The settling run stopped with "timestep too small" at 96.43 ns, and its repeat at 100.44 ns, each about 220 ps after a rising ref edge.

## Cause

- We read the ring group's current from the typical settling run. The behavioural ring ran 1.3 MHz low at code 734 (the start code), 0.09 MHz high at 735 and 1.59 MHz high at 736, so the steps near the lock code are about twice the fitted 0.742 MHz a code. The tracker dithers between 735 and 736, and the phase error falls only in the cycles at 736. The start code sat one code below the lock point, so the error grew before the code caught up.
- The model's settling times for a +40 ps start had moved with the blocks: 248, 232 and 328 ns at typical, slow and fast (model bench, commit f773179), against the 48, 74 and 20 cycles that the bench's plan still held. The bench ran half again the old figure plus the 32-cycle window.
- The run started in lock stopped at the same ref edge with its start moved by 0.5 ps, and with the gear method. With the step cap halved to 0.71 ps it ran through (scratch reruns of the deck to 32.5 ns).
- The slow settling deck ran through 110 ns with a step cap of 10 ps, or with 5 ps steps from the rising ref edge to 300 ps after it. Its 5 ps window had ended 150 ps after the edge, and the logic's code step falls later than that.

## Fix

- The plan holds the model's present settling times (62, 58 and 82 cycles), and the settling run lasts twice the model's time plus the window: 156, 148 and 196 cycles.
- The settling deck steps at 5 ps up to 300 ps after each rising ref edge.
- A run that stops on its step is repeated at a trtol of 1, and if that stops too, at a trtol of 7 and half its step cap. Both are needed. With half the cap alone, the slow corner's open run of the settling deck at code 640 stopped at 2.133 ns, 33 ps after the reset release, and its repeat at 10.54 ns, while the earlier repeat at a trtol of 1 had run through. Runs are taken as they end, so a short run's repeat starts beside the settling run.

## After

In the CI run of commit 49fcc0c the typical corner locked. Its settling run of 156 cycles came within 10 ps at cycle 91 and ended at -0.83 ps on average over its last 32 cycles, 2.50 ps peak to peak, at code 735. All three ten-cycle runs stopped at their eighth ref edge at a trtol of 7 and of 1 and ran through at half the step cap. The bench took 7,762 s of CPU and 45 minutes.

The slow corner still stops. With 5 ps steps to 300 ps after each rising edge, its settling run stopped at 164.5 ns, its repeat at a trtol of 1 at 168.6 ns and its repeat at half the cap at 138.5 ns, each 240 to 370 ps after a ref edge. The cause is not found yet, and the row stands in `signoff/pending`.
