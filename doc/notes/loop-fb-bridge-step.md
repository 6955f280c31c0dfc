# An fb edge at the logic's bridge stopped a gain-fit run

With the rebuilt comparator and the loop deck's old step windows (a breakpoint every 2.5 ps from 10 to 120 ps after each falling edge of the `ref` source), a scratch run of the `loop` bench at typical stopped with "timestep too small" in the open run `fit_b3_640` at 9.306 ns. That is 0.8 ns after a falling edge of the source. The other gain-fit run (`fit_b3_384`) ran its 14 ns.

## Cause

We ran a copy of the failing deck to 9.4 ns with every node saved. It stopped at the same time and step. In its last accepted step of 5.7 ps (the cap at 50 steps a ring cycle), `fb_buffered`, the output of the logic's kit input buffer on `fb` and the input of its bridge, fell from 0.73 to 0.27 V. That was the falling edge of `fb` crossing the bridge's threshold. The nodes that moved most in that step were all in the divider, the duty corrector and its detector, which follow the same ring edge. No node of either comparator was among them, and the comparator's gate reset ends about 0.5 ns after the falling edge, so the comparator did not cause the stop. It is the same kind of event as the comparator output latches' crossing in the note on the latches left metastable. With the truncation tolerance at 7 (`xtrtol`), a fast edge into a bridge can collapse the step.

Three copies of the deck, each changed in one way, ran through the same edge:

| Change | Result | Points |
|---|---|---|
| breakpoints every 2 ps from 10 ps before to 130 ps after each falling source edge | ran to 10.2 ns | 2,452 to 10.2 ns |
| `xtrtol` 3 in place of 7 | ran to 9.4 ns | 2,070 to 9.4 ns |
| no `xtrtol`, so the trtol of 1 that XSPICE asks for | ran to 9.4 ns | 2,210 to 9.4 ns |

The failing copy took 2,066 points and 18,392 Newton iterations to 9.306 ns. The new windows do not touch the `fb` edge, so the stop depends on the step history that leads up to the edge. A change of the windows can hide it in one run and leave it in another.

## Fix

- The deck takes the comparator's own step windows (see the note on the comparator step), placed from the source edges over the delay to the cells' clock pin.
- A run that stops with "timestep too small" is repeated once without `xtrtol`, at a trtol of 1. The stopped run's log is kept as `NAME_stopped.log`, and its CPU is printed as `cpu_s_NAME_stopped`.

## The bench run at typical

With both changes the bench's own run at typical stopped in five of its first seven transient runs, each one step of 5.7 ps after a falling edge of `fb`:

| Run | Steps a ring cycle | Stopped at | Points before the stop |
|---|---|---|---|
| `fit_b3_640` (open, code 640) | 50 | 13.394 ns | 3,258 |
| `open_preset` (open, code 741) | 50 | 9.178 ns | 2,237 |
| `settle` (closed) | 50 | 17.228 ns | 3,959 |
| `sign_plus` (closed) | 50 | 17.231 ns | 3,954 |
| `sign_minus` (closed) | 50 | 5.229 ns | 982 |

The open run `fit_b3_384` and the open run `fine_preset` at 200 steps a ring cycle ran through. The repeat of `fit_b3_640` at a trtol of 1 ran its 14 ns in 3,558 points, and that of `open_preset` in 3,529, against 3,351 for `fit_b3_384` at `xtrtol` 7. The logic has taken `fb` through this bridge since the sequencer was built. The loop runs recorded in the README come from a commit before that, so their `fb` reached no bridge. Every stop so far followed a falling edge of `fb`, and none a rising one.

The locked run, at 200 steps a ring cycle, stopped in another way. It ran 31.468 ns of its 107.5 ns in 22,174 points and 1,101 s of CPU, and stopped with "timestep too small" and "trouble with node vreset#branch" exactly at a rising edge of the `ref` source, where the source puts a breakpoint. No `fb` edge was near, and the three rising edges before it had passed. The bench repeats it at a trtol of 1 only after the settling chain's repeats. We ended the bench while that repeat was going, so this run has no locked figures.
