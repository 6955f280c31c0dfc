# Pump servo stalled or settled in a false state

Three versions of the replica servo failed before the one that the steering-node servo later replaced (see the note "Pump matched DN to a replica, not to UP").

- With 64-fin sinks and `sink_gate` pulled to `vss` in power-down, a release at `vf` = 0.55 V hardly started. In a scratch transient at typical, `sink_gate` rose by only 15 mV in 200 ns. With the sink off, the UP current floods `dump` beyond what the buffer can sink, `dump` rose to 0.64 V, and both servo inputs sat above the 0.42 V that the pmos pair can take. The starved servo then hardly drove its output.
- With 256-fin sinks, power-down lifting `sink_gate`, and a weak pmos pull-up on `sink_gate` (160 nm, 1 fin) to lift it out of the flooded state, the typical sweep settled in the opposite state, with a `dump` error of -286 mV. With the sink far too strong, `dump` collapses to `vss` and both servo inputs sit near 0 V with no difference between them.
- Without the pull-up, the slow-corner sweep of the 256-fin version still settled in that collapsed state (`dump` 0.46 V below `vf`). The servo's 2-fin mirror rested at 0.27 V, which drives the 256-fin sink far too hard at 110 °C, and in the collapsed state the servo has no input that moves it away from its rest.

Fix, as built:

- Power-down lifts `sink_gate` to about 0.5 V, so the pump always restarts from the too-strong side. There the replica node falls faster than `dump`, the servo sees the right sign, and it settled within 40 ns at every corner for `vf` of 0.15 and 0.55 V.
- The servo mirror has 8 fins, so it runs at the sinks' current density and its rest level is close to the right `sink_gate`. The sweep then finds the right state at all three corners and at both crossings.
- The pull-up was removed.

In a scratch Monte Carlo the DC operating point still landed in the flooded state for 2 of 30 seeds (`dump` 0.28 V above `vf`). Transients of those two seeds released from power-down settled normally within 40 ns, so a mismatch bench should start the pump from power-down in a transient rather than trust a single operating point.
