# DAC bench: a seed with no operating point at a crossing

In the first crossing run of the `dac` bench (fast transistors, 0.735 V, -20 C, passives at x1.15), seed 6's staircase stopped at its initial time point. Dynamic gmin stepping, true gmin stepping and source stepping all failed. ngspice named the steering nodes of the unary cells (`nsteer_out`, `nsteer_dump`) as singular, and then `iref`. The bench then stopped, and the row had no figure at that crossing. The other three fast crossings and seeds 1 to 5 ran.

Cause: each seed starts from the nominal deck's operating point through nodesets. Seed 6's threshold draws move that point far enough that Newton still loses the unary cells' steering nodes, because each sits between two off devices. The bench's shunt of 1 TOhm on every node holds such a node by only 1 pS.

Three hand runs of the failed deck found an operating point with each of these changes:
- a shunt of 10 GOhm on every node;
- the nominal nodes as initial conditions with `uic`;
- a gmin of 1e-15.

Fix: the bench keeps the 1 TOhm shunt. A seed whose staircase fails is run once more with 10 GOhm on every node, and the bench prints `seeds_retried`. The retry shunt is five orders above the kilohm-level output node and the bias lines, so the carries move by parts in a million. The initial-condition start was not chosen, because it would make the first dwell settle from a state that is not that seed's own.

Rerun at that crossing (signoff sim of the `dac` bench, schematic): seeds_retried = 1, DNL 0.963 LSB.
