# Comparator offset after auto-zero over mismatch

Output offset storage removes the pre-amplifier's own offset, but not the latch's. The latch offset reaches the input divided by the pre-amplifier gain, which is only 3 to 4 at typical. The specification's stretch row asks for at most 1 LSB (0.23 mV) over mismatch seeds, and this cell does not meet it.

We ran four seeds in a scratch deck at typical and 0.30 V, with `delvtrand = agauss(0, 20 mV/√nfin, 1)` on every device of the cell, and swept the input through ±0.5, ±1, ±2, ±3, ±5, ±8 and ±12 mV. The offset lies between the two inputs where the decision changes.

| Seed | Offset |
|---|---|
| 1 | +1 to +2 mV |
| 2 | +0.5 to +1 mV |
| 3 | -12 to -8 mV |
| 4 | -0.5 to +0.5 mV |

A rough estimate from the device sizes gives the same picture. The 4-fin latch input pair and the 2-fin cross-coupled pairs leave some 15 mV of offset at the latch input, which is about 5 mV at the comparator input, or 20 LSB.

The loop still locks with such an offset, since `vf` then settles that far from `vdac`. It matters at standby exit, where the hold switch has tied `vdac` to `vf` and the loop must walk the offset back. One LSB would need a gain near 70 ahead of the latch, for example a second auto-zeroed stage, or a trimmed latch.

Fix: the cell was rebuilt as a capacitive input and four auto-zeroed stages, with a gain of about 790 to the latch at typical, 420 at slow and 800 at fast (see Auto-zeroed comparator). The latch inputs went to 8 fins and its cross-coupled pairs to 4. The `comparator` testbench now searches each seed to 0.02 LSB at three common modes. The worst offset over eight seeds is 0.36 LSB at typical, 0.77 LSB at fast and 2.0 LSB at slow. At slow the chain's gain falls with temperature, and seed 3 reaches 1.5 LSB at the lock code and 2.0 LSB at code 1023, so the specification's stretch row is met at typical and fast but not at slow.
