# Model bench: two stops found before the CI run

## What was seen

- At fast, the ring deck of band 0 stopped at 1.03 ns with "timestep too small" at the bias block's `iref` while the ring started, so the bench printed no figure at fast.
- At every corner the code-path deck stopped on "Too few parameters for subcircuit type logic", because the logic gained an `fb` input and the deck still wired the old port list.

## Cause

- The bands off the loop's ran at 25 steps a ring cycle (20 ps at band 0, fast). The same deck ran through at 14 ps.
- The deck writer's logic instance was written before `fb` became a port.

## Fix

- The bands off the loop's run at 42 steps a cycle. The bench's CPU rose to 975, 942 and 1,038 s at typical, slow and fast (CI run of commit f24e23e), over the plan's 900 s (`cpu_model` in `signoff/pending`).
- The code-path deck drives `fb` low through a kit buffer, which the tracking path under test does not read.

With both, the CI run of commit f24e23e printed every model row at every corner.
