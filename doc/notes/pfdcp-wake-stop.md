# pfdcp stops where the PFD and comparator wake

## What was seen

In the CI run of commit f24e23e the `pfdcp` bench stopped on seed 1 at every corner with "timestep too small" about 100 ns into the run: at node `pd` at typical and at `iref` at slow and fast. No corner printed `static_phase_error_ps`.

## Cause

Not measured on that bench. The stop falls where the deck releases the bias block's sleep and the comparator starts clocking, and it came in with the bias block's own reference branch for the sleeping outputs and the rebuilt comparator.

## Fix

The bench from the pump's steering-node branch came back with its pump cell: a 400 ns wake, a check that the comparator's `vb` has settled, and paced steps through the wake (see the note "Pump charge strayed with the time step"). With them no seed stopped at any corner. Seven seeds at fast and all eight at typical and slow gave figures, and fast seed 1 fails on its comparator's decisions, not on the time step (see the note "Static phase error over mismatch seeds").
