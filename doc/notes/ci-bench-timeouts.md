# Bench time-outs in CI

Two CI runs failed on wall-clock time-outs rather than on a figure.

- The `loop` bench at typical ran its settling run and its 25-cycle locked run one after the other, about 98 minutes here, and in CI it reached its 110-minute time-out, so `lock_typical` read no value. The locked run now has its own chain of open runs at 200 steps a cycle and starts beside the settling chain. In a clean-clone run typical took 72 minutes and slow about 78.
- With the loop's two chains in parallel, CI holds up to about twelve ngspice processes on 8 cores in its first minutes. The `vco` bench, about 8.5 minutes of CPU a corner, then passed its 10-minute time-out at all three corners. Its time-out is now 30 minutes, and in the next clean-clone run its slowest corner took 10.4 minutes of wall time.

The plan's bench budgets are CPU on one core. The `loop` bench is over its budget (`loop_cpu_budget` in `signoff/pending`), and the `vco` bench is within its own. A time-out only guards against a hung run, and it has to allow for the cores that CI shares.
