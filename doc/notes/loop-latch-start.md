# Comparator latches left metastable by the operating point

With the new PFD output stage, the first gain-fit run of the `loop` bench at typical stopped at 84.6 ps with "timestep too small". The node moving fastest at that instant was `q2_buffered`, the kit buffer between the duty comparator's output and the bridge into the logic, and its input fell from 0.68 to 0.15 V in one step.

## Cause

The operating point that every run starts from is solved with the reference at rest, so nothing has set or reset either comparator's SR output latch. Both latches are symmetric, and Newton lands on their balanced point with `q` and `qb` at 0.35 V. This holds at typical and slow, with the old PFD as well as the new one. Each run's transient then resolves both latches at a time set only by numerical noise, and the output crosses the bridge's threshold somewhere in the first 100 ps.

That crossing is an event for the XSPICE side. With `xtrtol` at 7, which the bench sets to save about a quarter of the points, such an event can collapse the step. Three short runs of the failing deck showed it.

- With the buffers into the bridge tied to ground, so that the crossing reaches no event, the run passed.
- With the bridge's thresholds spread to 30 and 70 % of `vdd`, or its delays raised from 1 to 10 ps, the run stopped at the same time.
- With a 20 µA kick into `qb` at 10 ps, the run stopped during the kick instead.

With the old PFD the same resolution happened in every run and passed by chance.

## Fix

The operating-point run alone carries a 1 MΩ pull-up on `qb` of each comparator, so both latches settle with `q` low. The node voltages it prints are the nodeset of every later run, and Newton starts each run from that resolved state without the resistors. The failing deck then ran 3 ns, through the first reference edge, with `q1` and `q2` starting at 2 µV.

The first comparison on the falling reference edge sets each latch in any case, so the start state only fixes what the logic reads before that edge.
