# Trim fault for the dcc bench

`tests/faults/dcc_base_pulldown.patch` draws the base nmos of the trim stage in `dcc_trim` (`Nbase_down`) at 90 fins in place of 9. It is a single extra digit, and the cell still netlists and simulates normally.

## Choice of fault

In the correct cell at typical, seed 4 starts at 52.84 % at code 16 and the search brings it down to code 9. Any fault that takes away the range below code 16 therefore leaves that seed above 52 %. At code 0 every pmos leg is on, so the pull-up is 40 fins (9 in the base, 31 in the legs) against the 9 fins of the base pull-down. With the base pull-down at 90 fins, code 0 still pulls `skewed` down harder than up, and the whole code range lies above the duty that code 16 gave before.

We also looked at leg faults (one bit's legs at the wrong weight, the trim lines in reverse bit order), by estimate only and without simulating them. The search tolerates most of them, because the remaining legs still cover the codes that the seeds need. The worst estimate, the reversed bit order, put seed 2 near 48 %, which is too close to the limit to count as a sure catch.

## Results

Transistor-level schematic runs of `signoff sim signoff/giga_retain.toml dcc --corner NAME` on a scratch copy of commit dbb815b, with three ngspice processes at a time on a shared machine. The correct cell was run at typical only.

| Figure | typical, correct cell | typical, fault | slow, fault | fast, fault |
|---|---|---|---|---|
| `duty_pct`, worst of eight seeds (%) | 49.028 (seed 7) | 57.577 (seed 4) | 60.053 (seed 4) | 56.440 (seed 4) |
| final codes | 9 to 18 | 0 on every seed | 0 on every seed | 0 on every seed |
| duty at code 16 without mismatch (%) | 50.545 | 58.329 | 61.546 | 56.894 |
| `pretrim_error_pct` (%) | 2.837 | 10.455 | 14.784 | 8.492 |
| `cpu_s` | 481.3 | 483.5 | 506.4 | 499.9 |

With the fault the duty rises with the code as before, but from a higher base. At typical, code 0 gave 53.99 to 57.58 % over the eight seeds, and every seed lay 4.7 to 5.1 % above the duty that the correct cell gives it at code 16. At slow and fast, code 0 gave 54.57 to 60.05 % and 53.82 to 56.44 %. The `duty_after_trim` row fails at all three corners.
