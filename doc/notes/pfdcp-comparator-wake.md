# Comparator decided one way only on seed 1

After main's bias block with its sleep mirrors was merged, the `pfdcp` bench failed seed 1 at typical with "the samples do not fix coefficient 2". The tracking comparator's `q` stayed low in every cycle, even with `vf - vdac` at +1.8 mV, while the other seven seeds gave offsets within ±0.12 mV.

A rerun of the seed's deck with the comparator's inner nodes saved showed its reset level `vb` at 0.18 V when `ref` started at 150 ns, still rising by about 1 mV/ns, against 0.38 V in the comparator note. `vb` charges 2 pF from a 2-fin copy of the cell's `ib`, and at this seed the copy gave 4.8 µA in place of 10 µA (`delvtrand` of -26.6 mV on the 2-fin mirror and +13.8 mV on its diode). From `sleep` low, `vb` needs about 300 ns to settle on this seed. With `vb` that low the first stages have little gain, and their stored offsets leave the latch deciding one way only.

Fix in the bench: `ref` now starts 400 ns after the release, and the bench fails a seed whose `vb` moves by more than 1 mV in the 20 ns before `ref` starts. With that, seed 1 gave an offset of 1.13 mV at typical and the other seeds kept their figures within 0.01 ps.

Two points remain for the comparator and the standby sequence, and the bench does not hide them.

- Once the reference runs, `vb` sags by 30 to 50 mV within the first cycles and recovers only over tens of nanoseconds (seed 1 at typical from 240 to 207 mV, seed 2 from 351 to 300 mV). The decisions in the measured cycles are taken on that sagging level.
- At fast, seed 1 settles at only 215 mV and sags to 189 mV. With the ladder of the first runs (±2 mV) its decisions never changed. With the ladder widened to ±4 mV it decided 0, 0, 0, 0, 1, 0 for the inputs 4, 0.6, -0.2, -4, -0.6 and 2 mV, so its decisions do not follow the input at all, and the bench fails the seed. This is the one seed that misses the static phase error row.

A comparator that is woken from standby needs the same wake time before its decisions can be trusted, which is longer than the 76 ns that 10 µA into 2 pF suggests.
