# DAC testbench: operating points that do not converge

## What failed

The first `dacsweep` read each code from its own `op` after `alter` on the input sources. Every `op` started cold and needed dynamic gmin stepping, about 1.5 s each, so 75 codes took three to five minutes. At the fast corner some codes did not converge at all (gmin stepping, source stepping and the transient operating point all failed) and the run hung until the time-out. A DC sweep whose inputs ramp between codes was no better. Seven of its first 61 points fell back to gmin stepping, and at the fast corner one of them failed with "trouble with node ib".

With mismatch on every device the cold operating point also failed at the fast corner, at code 511 for one seed and even at code 0 for another, again on `ib`. With KLU selected, one seed still failed at code 0 once a diode loaded `idac`.

## Cause

`ib` is the gate line of about 17,000 fins in weak inversion, fed by an ideal 10 µA source. On the deck that failed at code 0, the KLU solver (`.option klu`) found the point in 9 s, so we take the default sparse solver to be losing accuracy on an ill-conditioned matrix. While Newton searches from a cold start, the many-fin devices on that line swing between nanoamperes and tens of milliamperes. A 1 GΩ shunt on every node (`.option rshunt=1e9`) also made these points converge, but it shifted the carry DNL by 0.25 LSB through the shunt current on the internal nodes of each cell, so we did not keep it.

## Fix

- Every deck that contains the DAC selects KLU and sets `.nodeset v(ib)=0.3`, near where `ib` settles at every corner. With both, the seed that failed above converged in 4 s.
- The codes are read from one transient staircase (3 ns a code, mean over the last 0.5 ns), which starts from the operating point at code 0 and never needs another. It matches `op` to within 0.01 LSB on the carry steps, and a corner runs in about 1.5 minutes.
- The code-step run starts at code 0 and moves to code 511 after 0.1 ns, then steps to 512 at 6 ns. The residual drift from the first jump is about 0.005 LSB/ns by then, well under the 0.1 LSB settling band over the 3 ns that follow.
- The hold switch is measured alone, with its own buffer.

Any other testbench that contains this DAC (the oscillator, the loop, the mismatch seeds) should do the same: KLU, a nodeset on the DAC's `ib` net, and no reliance on a cold operating point away from code 0.

## The seeded testbench

The `dac` testbench has the bias block and the replica bias in its decks and runs eight seeds at every corner, which brought back the same problems and two new ones.

- A DC sweep of one source that drove every buffer input through `pwl()` ramps between codes went no better than before. At typical, seed 1 fell back to gmin stepping on 38 of its first 185 points and then stopped with "trouble with node iref", after 241 s of CPU. The kit's BSIM-CMG models are compiled OSDI code without the classic voltage limiting, so a buffer that swings rail to rail between two points throws Newton far off.
- With trap and a 100 ps step limit the staircase rang by ±1 LSB on `vdac` from one step to the next. Gear removed the ringing. A 1 ns dwell with 500 ps steps ran fast but read the row carries up to 0.3 LSB off, because the default truncation tolerance lets the step outrun the settling. With `trtol=1` and a 2 ns dwell every carry lies within 0.02 LSB of a reference run with a 4 ns dwell and 100 ps steps (typical, without mismatch), and a seed takes about 4,400 Newton iterations at typical and 7,700 at fast.
- At the fast corner seed 7 found no operating point at code 0, even with KLU and the nodeset on `ib` (gmin stepping, source stepping and the transient operating point all failed). The nominal deck now writes its operating point at code 0 with `wrnodev`, and every seed takes all of it as nodesets. Seed 7 then converges without gmin stepping.
- The standby run stopped with "timestep too small" about 0.6 ns after `sleep` fell, whenever the step before the wake edge was 2 ns or more. It ran with a 0.1 ns limit. Since a 0.1 ns limit over 5 µs costs 50,000 points, the sleep source carries a corner every 50 ps for 5 ns after the wake edge instead, and the limit elsewhere is 50 ns.

The testbench's CPU at each corner is in its `cpu_s` figure. With about ten ngspice runs of other benches sharing the machine's eight cores it came to 221 s at typical and slow and 339 s at fast, against 3 minutes in the plan.
