# Pump operating point did not converge

The first version of the `pump` bench, with a 1 TΩ shunt, aborted its DC sweeps at the fast corner with "timestep too small ... trouble with node iref". The plain operating point of the same deck converged, and the sweep failed only after the inputs were set to a valid state (`upb` and `dnb` high), at every `vf`. Gmin stepping, source stepping, more iterations and node sets on the bias pins did not help.

- A shunt of 1 GΩ on every node (`.option rshunt=1e9`) made the sweeps converge at the three corners and at both crossings. 10 GΩ was enough for the 64-fin pump but not for the 256-fin one. The bench adds the shunt current of `vf`, of the filter's inner node and of the swept bias output back into its figures. Inner nodes still shift the leakage figures by about 1 nA.
- In a scratch Monte Carlo with ideal 10 µA sources on `ib` and the same shunt, 11 of 30 seeds still found no operating point. Replacing one source by a resistor, or adding 1 MΩ across `ib`, made a failing seed converge, so the trouble is numerical and sits at the current-fed diodes.
- The kit buffer (BUFx2) carries extraction resistors as small as 0.03 Ω. With them, the buffer alone found no operating point without a shunt, and a 3 ns transient of the pump took 200 s for 13,866 steps at 22 iterations a step. The same run with those resistors raised to 1 Ω took 8 s for 3,020 steps. The bench is a DC sweep and keeps the kit buffer as it is. Our scratch transients used the 1 Ω copy.
