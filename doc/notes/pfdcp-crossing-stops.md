# pfdcp stops at iref at the crossings

## What was seen

In the first crossing run (`make crossings` on commit 3c2fd84), the `pfdcp` bench gave no figure at any of the eight crossings. At each one, a seed stopped with "timestep too small" at node `iref`:
- at the four slow crossings, 0.48 to 2.4 ns after the first ref edge;
- at the four fast crossings, 0.64 to 12.6 ns after it.

The three sign-off corners run the same decks through with every seed.

## Cause

Not found. The stop falls at one fixed time in each deck, and that time did not move when we changed the circuit at the node. We reran the fast deck at 0.735 V and 110 C (seed 2) and the one at 0.665 V and -20 C (seed 1) by hand:

| Change | Result |
|---|---|
| 100 fF on `iref` in place of the 0.15 fF wire load | stopped at the same times, 400.64 and 412.64 ns |
| the gear method | stopped at 400.64 and 406.58 ns (at `vdd`) |
| a 10 ps cap on the step in place of 1 ns | ran through, 47,645 points against about 5,800 |

So the stop comes from the step control, not from a fast node that the kit resolves badly.

## Fix

A seed that stops runs once more at a 10 ps step cap, and the bench prints `seeds_retried`. The sign-off corners retry no seed, so their figures do not change. A retried seed costs about eight times the points of one that runs at the normal cap.

`signoff sim` of the `pfdcp` bench at fast transistors, 0.735 V and 110 C with passives at x1.15 (schematic): 6 of 8 seeds retried, every seed gave a figure, `static_phase_error_ps` -4.676, 810 s of CPU.
