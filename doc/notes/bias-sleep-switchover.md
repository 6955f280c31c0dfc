# Bias block: sleeping outputs disturbed the DAC's current

## What failed

The first split of the bias power-down gave the six sleeping outputs their own gate line, `sleep_gate`, joined to the reference's `mirror_gate` by a transmission gate and lifted to vdd by a 1-fin pmos under `sleep`. `ib_dac` stayed on `mirror_gate`, and every output kept the shared `cascode_gate`. We ran the DAC at code 512 with `hold` closed, the filter on `vf`, the replica bias on `idac` and every control through a kit buffer, with 100 ns of sleep at typical (scratch deck, schematic, no mismatch).

- At entry `ib_dac` rose to 12.2 µA (+22 %), `vdac` jumped by 5.5 mV and `vf` moved by 0.22 mV, a whole LSB, before it began to decay.
- At exit `mirror_gate` rose by 80 mV and `cascode_gate` by 57 mV, and `ib_dac` fell to 1.4 µA for a few hundred picoseconds. `vdac` fell by 7 mV with `hold` still closed.

## Cause

Under `sleep` the five sleeping 64-fin sources hold their gates at vdd. When the transmission gate closes again, that charge is shared with `mirror_gate`, which carries only the reference's and the DAC's sources, and the DAC's source turns nearly off until the 10 µA reference branch pulls the line back. The sleeping cascodes' sources swing between vdd and their working point on every change, and their gate capacitance kicks `cascode_gate`, which the DAC's cascode shares.

## Fix

The sleeping outputs now have a reference branch of their own, a copy of the one that serves the DAC: a 16-fin, 640 nm nmos on `iref`, 10 kΩ, and a 64-fin source and cascode, driving `sleep_mirror_gate` and `sleep_cascode_gate`. The DAC branch keeps `mirror_gate` and `cascode_gate` to itself, and no switch touches them under `sleep`.

- A first version turned the new branch off with an nmos switch in series with its copy's drain. The copy's drain then fell to vss and the copy left saturation, and the change in its gate charge moved `iref` by -17 mV at entry and +24 mV at exit. `ib_dac` followed by -18 % and +27 %.
- The copy's current is now steered instead: an nmos switch passes it to the branch while `awake` is high, and a pmos switch passes it to vdd while `awake` is low. The copy stays saturated in both states and `iref` moves by less than 3 mV.
- `awake` is the NOR of `sleep` and `pd`, so `pd` alone also lifts the sleeping group. `pd` still pulls `iref` to vss and lifts `mirror_gate`.
- The DAC's copy passes through an equal switch that `pd` opens, so both copies see the same drain voltage and the two groups agree within 0.07 %.

The cell now holds 33 FinFETs and two resistors. Awake it draws 10 µA more than before, for the second reference branch.

## Figures after the fix

The `dac` testbench runs the same circuit at each corner, with 5 µs of sleep. The figures come from the schematic (transistors), without mismatch, on commit babc423 (typical, slow) and 253fba7 (fast).

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Change of `ib_dac` from awake to asleep | below 0.0001 % | below 0.0001 % | below 0.0001 % |
| Largest excursion of `ib_dac` at entry and in standby | +2.9 % | +2.3 % | +3.1 % |
| Largest sleeping output in standby (nA) | 1.50 | 44.1 | 0.11 |
| Entry: sleeping outputs below 1 % of their awake current, `ib_dac` within 0.1 % | 2.66 ns | 1.98 ns | 2.38 ns |
| Exit: sleeping outputs within 1 % of their current | 1.46 ns | 1.42 ns | 1.47 ns |

The sleeping current at the slow corner is the leakage of the 64-fin sources at 110 °C. The largest move of `vf` in standby is now 0.41 LSB at typical, and it comes from the replica bias pulling `idac` down at entry, not from the bias block (see "DAC: segmented current-steering array", section Mismatch and standby).

The split later cost the ring its band overlap on some mismatch seeds, because `ib_vco` and `ib_dac` no longer shared a reference copy. `ib_vco` is now back on `mirror_gate` and `cascode_gate` and is steered off at its cascode drain, so the sleep branch serves five outputs (see "Bias block: ib_vco back on the DAC's branch"). The figures above predate that change, and those after it are in "DAC testbench: lost operating points at fast and a short wake window at slow".
