# pfdcp stops where the PFD and comparator wake

## What was seen

In the CI run of commit f24e23e the `pfdcp` bench stopped on seed 1 at every corner with "timestep too small" about 100 ns into the run: at node `pd` at typical and at `iref` at slow and fast. No corner printed `static_phase_error_ps`.

## Cause

Not measured on this bench. The stop falls where the deck releases the bias block's sleep and the comparator starts clocking, and it came in with the bias block's own reference branch for the sleeping outputs and the rebuilt comparator. On the pump's branch a 400 ns wake, with a check that the comparator's `vb` has settled, and paced steps through the wake ran every seed (note on the pump's steering-node servo), but that bench goes with the pump cell that is not merged.

## Fix

None on the main line yet. The row stands in `signoff/pending`. The next step is to take the wake and step pacing of the pump branch's bench for the present pump cell and rerun the three corners.
