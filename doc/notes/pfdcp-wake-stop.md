# pfdcp stops where the PFD and comparator wake

## What was seen

In the CI run of commit f24e23e the `pfdcp` bench stopped on seed 1 at every corner with "timestep too small" about 100 ns into the run: at node `pd` at typical and at `iref` at slow and fast. No corner printed `static_phase_error_ps`.

## Cause

Not measured on that bench. The stop falls where the deck releases the bias block's sleep and the comparator starts clocking, and it came in with the bias block's own reference branch for the sleeping outputs and the rebuilt comparator.

## Fix

The bench from the pump's steering-node branch came back with its pump cell: a 400 ns wake, a check that the comparator's `vb` has settled, and paced steps through the wake (see the note "Pump charge strayed with the time step"). With them no seed stopped at any corner. Seven seeds at fast and all eight at typical and slow gave figures, and fast seed 1 fails on its comparator's decisions, not on the time step (see the note "Static phase error over mismatch seeds").

## Again with the steered bias cell

With the bias block's `ib_vco` steered on the DAC's branch (see the note "Bias block: ib_vco back on the DAC's branch"), the bench stopped again with "timestep too small" at `iref`, 25 to 55 ps after `sleep` fell: seed 7 at typical, seed 3 at slow and seed 1 at fast (`signoff sim` at the three corners on the merge of the pump, bias and loop branches). The cell's two steering inverters switch inside that time.

We reran the three decks by hand to 6 ns. Steps paced at 10 ps in place of 50 ps from the wake brought typical and slow through but not fast, and neither did a maximum step of 20 or 50 ps or a wake 1 ns later. A maximum step of 10 ps, the gear method, or breakpoints every 4 ps over the first 200 ps after the wake each brought fast seed 1 through.

The bench now takes breakpoints every 4 ps for 200 ps from the wake, the same class of window that its first falling edge already uses. `signoff sim` at the three corners then gave figures on every seed, fast seed 1 included:

| Corner | `static_phase_error_ps`, worst seed | Comparator share, worst seed | Pump alone, worst seed | CPU |
|---|---|---|---|---|
| typical | -5.051 (seed 3) | -1.993 | +5.223 | 184 s |
| slow | -7.144 (seed 3) | -2.699 | -4.839 | 195 s |
| fast | -4.366 (seed 3) | -2.264 | +6.142 | 168 s |
