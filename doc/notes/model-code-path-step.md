# Code-path deck stopped as the logic's outputs first switched

The model bench's code-path deck (the co-simulated logic counting from code 511, every line through the logic's kit buffers into the DAC) stopped at 17.9 ps with "timestep too small" at typical. ngspice named `ref` first, and `xlogic.xout_row0.an`, `row0` or `band0` in later variants.

## Cause

At 1 ps the logic's first event moves all 35 bridge outputs together, and each output buffer's inner node overshoots to 0.72 V as its input ramps. With a step cap of 20 ps the step control did not recover from that edge. We ran the deck without the DAC and without the bias block (it still stopped, now on `row0` and `band0`), with `xtrtol` at 7, without KLU, with a smaller `gmin` and with 1 fF on every unloaded logic output. None of these helped. A cap of 10 ps ran 934 points and then stopped the same way, and a cap of 5 ps ran through.

## Fix

The deck caps its step at 5 ps and sets `xtrtol` to 7, as the loop deck does. The 12.8 ns run then takes 2,640 points and 38 to 44 s of CPU at typical, and gives 31 ps from the ref edge to the last DAC line and 364 ps for `vdac` to settle within 0.1 LSB of the 511 to 512 step.
