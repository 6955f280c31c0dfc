# Comparator offset deck stopped by latches balanced at the start

The model bench's comparator deck (both comparators with the bias block, the clock through a kit buffer) stopped at 0.26 to 0.57 ns with "timestep too small" on `iref` or `bias_sleep`, whatever the solver (KLU or sparse), shunt or integration method.

## Cause

The operating point was solved with the clock low, so each StrongARM latch was evaluating with equal inputs, and Newton placed it and the SR latch behind it at their balanced point (`q1` and `qb` at 0.35 V). The transient then resolved them at an arbitrary time, which is the failure of the note on latches left metastable by the loop's operating point. A `.nodeset` on `qb` and `q` did not move the operating point off the balanced point. An `.ic` alone, or a clock starting high alone, still failed.

## Fix

The clock source starts high, so both latches begin in precharge, and an `.ic` holds `qb` at `vdd` and `q` at 0 V during the operating point. The deck then ran its 63 ns (16 decisions) in 6,513 points and 23 to 40 s of CPU at typical, and every decision followed the sign of its input.
