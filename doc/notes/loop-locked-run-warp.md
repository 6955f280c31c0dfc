# Locked run started 9 LSB away from its own lock

The `loop` bench settles the whole deck at 50 steps a ring cycle and then starts the 25-cycle run at 200 steps a cycle from the settled code, `vf` and phase error. At typical the settling run locked at code 329 and 330 with a mean error of -5.1 ps, but the locked run started at -18.6 ps and its error then fell by about 7 ps a cycle. The tracker walked the code down from 329 to 320 while the error reached -68 ps, and the run ended still re-settling, so its deterministic jitter (49.8 ps pp) and static phase error (-57.2 ps) describe that transient and not the locked loop.

At code 329 the ring ran 0.19 % faster at 200 steps a cycle than at 50. Trapezoidal integration lowers the frequency of an oscillation by about (ωh)²/12, which is 0.13 % at 50 steps a cycle and sixteen times less at 200. That is the same order as what we saw, so we take this to be the cause: the coarse settling run locks at a code some LSB above the one that the finer run needs. The open run that aligns the locked run's first `ref` edge was also made at 50 steps, which put the start 13 ps off as well.

Fix, not yet made: run the open run at the settled code with the locked run's step, correct the code by the frequency it measures and the fitted gain, repeat the open run at the corrected code for the alignment and for `vdac`, and start the locked run from there. This adds two open runs of about 9 CPU minutes each. Until then the jitter and static phase error of the locked run stand unmet in `signoff/pending`.
