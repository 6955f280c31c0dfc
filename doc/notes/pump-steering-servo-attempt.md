# Pump: steering-node servo, not taken yet

## What was seen

In the seeded `pfdcp` runs, seeds 4 and 8 fell beyond the bench's skew range at every corner. At seed 4, typical, zeroing the pump cell's own mismatch cut the pump-alone error from 19.1 to 1.4 ps. The idle DN sink there was 21 % above UP, against 4 % at seed 1, because the replica source that the servo copies ran 13.6 % above the real UP source.

## What we tried

The replica servo was replaced by one that compares the real branches. Between pulses both branches steer into a node `steer`, which reaches `dump` through 30 kΩ, and a servo with pairs of both types (128-fin pairs, 256-fin rvt mirrors, 800 fF) drives `sink_gate` until `steer` equals `vf`. Source and sink went to 64 fins, and the buffer's input pairs to 32 fins.

`pfdcp` bench with that cell (schematic, eight seeds, pump setting 0 from the register table):

| Corner | Worst static phase error | CPU |
|---|---|---|
| typical | -3.83 ps | 556 s |
| slow | -5.85 ps | 586 s |
| fast | seeds 2 to 8 within 3.97 ps; seed 1's comparator does not follow its input (its `vb` near 0.19 V from a 2-fin bias copy at 4.8 µA) | 497 s |

A fault that writes the sense resistor as 30 Ω in place of 30 kΩ moved three seeds out of ±15 ps at typical.

## Why it is not in the cell

With the new cell the whole deck found no operating point at typical in the `power` bench's start (gmin and source stepping and the transient start all failed, with singular-matrix warnings in the comparators, the DAC and `vf`). Node sets on `sink_gate` (0.224 V, from the idle sweep), `vf`, the filter's zero, `steer` and `dump` did not help. The `loop` and `power` benches share that operating point, so the cell waits until the whole deck converges with it. The model bench must then read the pulse currents with `sink_gate` held at its idle level, because in a DC solution with UP or DN on the new servo drives the gate to a rail.
