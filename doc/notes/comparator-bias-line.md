# Input-gate reset dragged the bias line vb

With 100 fF on `vb` and a replica of 5 µA through 40 kΩ, the first-stage gates of the rebuilt cell never reached `vb`. They started near 0.14 V, because the gate reset does not act in the operating point, and rose by only 20 to 30 mV per cycle. Each reset pulse pulled `vb` from 0.38 to 0.28 V, and the line took several nanoseconds to return. Stage 1 then worked with its tail nearly at ground, and the gain from the input to the latch at the decision was 162 on a seeded search, against 790 in a small-signal run.

A common-mode step showed the same weakness. When both inputs moved by 0.23 V within 50 ps between two searches in one run, the 60 fF input capacitors kicked `vb` through the reset switches, and the offset measured after one settling cycle was 1.3 LSB against 0.45 LSB in a run that started at that common mode (seed 2, typical).

Fix: `vb` carries 2 pF, the replica runs at 10 µA through 20 kΩ, and the reset switches have 8 fins. One reset now brings the gates to within a few millivolts of `vb`. The `comparator` testbench runs each common mode in its own process and leaves its first decision out, because that decision follows the operating point without a reset. `vf` and `vdac` never move by more than a few millivolts in one cycle in the loop.
