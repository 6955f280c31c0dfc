# Loop runs started 25 LSB away from the code's own voltage

The first transistor runs of the `loop` bench, started at +10 ps and at -10 ps, both moved the code down, by 3 LSB in 4 cycles, while the pump raised `vf` as it should. The sampled `vdac` at the preset code read 272.9 mV in the closed runs, but the open-loop run that set their starting `vf` had read 267.4 mV. The comparator saw `vf` about 7 mV below `vdac` from the first decision and walked the code down towards it, whatever the phase error.

The open-loop runs keep the PFD disabled, and nothing set C1, so `vf` sat at its operating point of 57 mV. The comparator's auto-zero switches pull `vdac` a few percent of the way towards `vf` (5.5 mV for 210 mV of difference), so `vdac` read low in the run that was meant to measure it. In the closed loop this pull only moves where `vf` and `vdac` meet.

Fix: every run of the bench now starts `vf` where the closed run will need it. The two gain-fit runs start it at 0.30 V, the run at the preset code at `vdac` interpolated from the fits, and the run at the settled code at the settled `vf`. With the PFD disabled, C1 holds that level through an open run.

An `.ic` on `vf` was tried first. It made the operating point of the run at the preset code fail (every node NaN after gmin and source stepping), while the gain-fit runs at 0.30 V passed. All runs share one operating point, found with `vf` at 57 mV and `vdac` at 196 mV, and we take the cause to be the comparator's latch, which had to flip against that nodeset (the singular-matrix warnings named comparator nodes). Forcing `vf` through 1 Ω in the operating point failed the same way. The bench now charges `vf` and the node between R and C1 with a 1 S source that is off at time zero and switches off 0.3 ns before the reset release.
