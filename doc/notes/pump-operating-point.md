# Pump operating point did not converge

The first version of the `pump` bench, with a 1 TΩ shunt, aborted its DC sweeps at the fast corner with "timestep too small ... trouble with node iref". The plain operating point of the same deck converged, and the sweep failed only after the inputs were set to a valid state (`upb` and `dnb` high), at every `vf`. Gmin stepping, source stepping, more iterations and node sets on the bias pins did not help.

- A shunt of 1 GΩ on every node (`.option rshunt=1e9`) made the sweeps converge at the three corners and at both crossings. 10 GΩ was enough for the 64-fin pump but not for the 256-fin one. The bench adds the shunt current of `vf`, of the filter's inner node and of the swept bias output back into its figures. Inner nodes still shift the leakage figures by about 1 nA.
- In a scratch Monte Carlo with ideal 10 µA sources on `ib` and the same shunt, 11 of 30 seeds still found no operating point. Replacing one source by a resistor, or adding 1 MΩ across `ib`, made a failing seed converge, so the trouble is numerical and sits at the current-fed diodes.
- The kit buffer (BUFx2) carries extraction resistors as small as 0.03 Ω. With them, the buffer alone found no operating point without a shunt, and a 3 ns transient of the pump took 200 s for 13,866 steps at 22 iterations a step. The same run with those resistors raised to 1 Ω took 8 s for 3,020 steps. The bench is a DC sweep and keeps the kit buffer as it is. Our scratch transients used the 1 Ω copy.

## Seeded bench

In the `pfdcp` bench every device carries its own `delvtrand`, and the whole phase path with the tracking comparator and the bias shares one deck. With the core awake in the operating point, 20 of 24 seeded decks (eight seeds at each corner) found no operating point, the same failure as above. The pump's servo is a high-gain loop with more than one state at DC (see the note "Pump servo stalled or settled in a false state"), and Newton does not settle on one.

The bench therefore takes its operating point with `sleep` high. The bias diodes of the pump, the buffer and the comparator are then shorted, no loop is closed, and all 24 decks converged. `sleep` falls 0.2 ns into the transient, and the servo starts from its too-strong side as it does at standby exit. Two more measures keep that start clean.

- `ref` is held high until the servo has settled, so the comparator's latch stays in precharge when it wakes.
- The comparator's SR output latch balances at its metastable point in the operating point, as in the loop (see the note "Comparator latches left metastable by the operating point"). A 10 kΩ pull-up on `qb`, acting only until the release, settles it with `q` low. Without it two of eight seeds at typical stopped with "timestep too small" a few picoseconds after the release, where ngspice named `iref` and the latch was resolving.

The servo of the present pump settles within 17 ns of the release in the `pump` bench (no mismatch, every corner), and `ref` starts at 400 ns, which the comparator's `vb` needs (see the note "Comparator decided one way only on seed 1"). The bench fails the run when a seed's `sink_gate` moves by more than 0.1 mV in the 20 ns before `ref` starts, when `steer` sits more than 20 mV from `vf`, or when `dump` sits more than 30 mV from `vf`.
