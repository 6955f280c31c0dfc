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
