# Pump matched DN to a replica, not to UP

The first `pfdcp` runs (schematic, eight seeds, `icp` = 1) left seeds 4 and 8 beyond ±21 ps at typical, while the other six stayed within ±9 ps. At seed 4 the pump alone needed `fb` 19.1 ps late, and zeroing the `cp` cell's own mismatch brought that to 1.4 ps, so the cause sat inside the pump cell.

## Cause

We stopped a scratch transient of the `pfdcp` deck at 99 ns, just before `ref` started, with the pump idle and its servo settled, and printed the current of every pump device at seeds 1 and 4 (typical, `icp` = 1).

| Device | Seed 1 (µA) | Seed 4 (µA) | Seed 4 `delvtrand` (mV) |
|---|---|---|---|
| UP source | 20.71 | 21.43 | -1.71 |
| UP replica source | 20.61 | 24.35 | +2.07 |
| DN replica sink | 20.61 | 24.34 | -1.32 |
| DN sink | 21.57 | 25.98 | +0.16 |

The old servo set `sink_gate` so that the DN sink's drain matched its replica's drain, and the replica sink carries whatever the replica source gives it. Nothing in that loop saw the real UP source. At seed 4 the replica source's threshold is 3.8 mV smaller in magnitude than the UP source's, about two sigma of the difference for two 256-fin devices, and in weak inversion that alone made the replica 13.6 % stronger than UP. The servo then set the sink 6.7 % above its replica, with 13 mV between the thresholds of its 4-fin input pair. DN came out 21 % stronger than UP at seed 4, against 4 % at seed 1. The pump note's 7.4 % sigma came from the 19 of 30 seeds whose operating point converged, so it understated the tail.

## Fix

The replica is gone, and the servo compares the real source with the real sink. Between pulses both branches steer into a node of their own (`steer`), which reaches `dump` through 30 kΩ, and the buffer holds `dump` at `vf`. Any difference between the UP and DN currents flows through the resistor, so `steer - vf` moves by 3.75 mV for each percent of difference at 12.5 µA. A rail-to-rail servo (an lvt pmos pair and an slvt nmos pair of 128 fins each, with 256-fin rvt mirrors) drives `sink_gate` until `steer` equals `vf`. Its reference later moved from `vf` to `dump` (see the note "Whole deck had no operating point with the steering-node servo"). An offset of 2 mV in the servo is then 0.5 % of the pump current. Source and sink went from 256 to 64 fins, since their matching no longer matters, and the pump buffer's pairs and loads were widened to 32 and 64 fins.

In lock the servo nulls the mean current into `steer`, which is the UP current outside its pulses less the DN current outside its pulses. The loop nulls the mean current into `vf`. Both together hold the two currents equal.

## After

`pfdcp` at the register block's setting (`icp` = 0), schematic, eight seeds, with the bench and cells as committed with this note (see the note "Static phase error over mismatch seeds"):

| Corner | Static phase error, worst seed | Pump alone, range over seeds |
|---|---|---|
| typical | -3.83 ps (seed 1) | -3.24 to +5.52 ps |
| slow | -5.85 ps (seed 1) | -4.27 to +4.61 ps |
| fast | +3.97 ps (seed 5) over seeds 2 to 8 | -1.60 to +5.85 ps over seeds 2 to 8 |

At fast seed 1 gives no figure because its tracking comparator does not decide with its input (see the note "Comparator decided one way only on seed 1"). A seed number names a draw for the whole deck in device order, so after the cells changed, seeds 4 and 8 no longer hold the device values that failed before.
