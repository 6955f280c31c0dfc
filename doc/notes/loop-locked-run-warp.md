# Locked run started 9 LSB away from its own lock

The `loop` bench settles the whole deck at 50 steps a ring cycle and then starts the 25-cycle run at 200 steps a cycle from the settled code, `vf` and phase error. At typical the settling run locked at code 329 and 330 with a mean error of -5.1 ps, but the locked run started at -18.6 ps and its error then fell by about 7 ps a cycle. The tracker walked the code down from 329 to 320 while the error reached -68 ps, and the run ended still re-settling, so its deterministic jitter (49.8 ps pp) and static phase error (-57.2 ps) describe that transient and not the locked loop.

At code 329 the ring ran 0.19 % faster at 200 steps a cycle than at 50. Trapezoidal integration lowers the frequency of an oscillation by about (ωh)²/12, which is 0.13 % at 50 steps a cycle and sixteen times less at 200. That is the same order as what we saw, so we take this to be the cause: the coarse settling run locks at a code some LSB above the one that the finer run needs. The open run that aligns the locked run's first `ref` edge was also made at 50 steps, which put the start 13 ps off as well.

## Fix

The locked run now has its own chain of runs at 200 steps a cycle, beside the settling chain. An open run at the preset code gives the ring's frequency at the fine step, and the code of the target follows from it and the fitted gain. A second open run at that code gives `vdac` for the start of `vf` and the `fb` edges that the ref is aligned to, with no phase error. The bench prints the frequency shift between the two steps as `step_warp_pct` and the start code as `locked_start_code`.

In a development run at typical (loop bench, schematic, with the PFD's first output stage) the fine-step runs read the ring 0.192 % faster than at 50 steps and started the locked run at code 320, 9 LSB below the settling run's 329. The code then stayed between 319 and 321 over the 25 cycles, the deterministic jitter was 4.75 ps pp and the mean phase error -2.56 ps. At slow the shift was 0.121 % and the start code 362 against a settled 373.

The two chains run side by side, so the bench's wall time is set by the locked chain. Because the locked run no longer waits for the settling run, its start carries no phase error from the settled loop and the first cycles drift to the loop's own offset.
