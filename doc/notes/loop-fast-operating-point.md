# No operating point for the whole deck at the fast corner

At the fast corner (ff, 0.735 V, -20 °C) the `loop` bench stops in its first ngspice run, the operating point at the reset code with the pump disabled. Direct Newton, dynamic and true gmin stepping, source stepping and the transient operating point all fail, and the singular-matrix warnings name nodes in the CML-to-CMOS header, the tracking comparator, the PFD, the duty comparator's tails and a DAC unary switch. The same setup converges at typical and slow.

We tried, each on the same deck:

1. the typical setup, KLU with a 10 GΩ shunt on every node;
2. a nodeset of 0.3 V on the DAC's `ib` line, which cured the DAC bench at fast;
3. shunts of 1 GΩ and 0.1 GΩ;
4. band 3 in place of band 2;
5. a 10 ns supply ramp from 0 V with `uic`, whose final state was then given as the nodeset of every node.

All five failed. The cause is not found. The oscillator bench, which holds the DAC, the ring and the CML-to-CMOS buffer, converges at fast with a 1 GΩ shunt, so the next step is to add the blocks to that deck one at a time. Until then `lock_every_corner` and `deterministic_jitter` stay open at fast in `signoff/pending`.
