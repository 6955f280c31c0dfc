# Buffer duty cycle set by the ring's waveform shape

The first two buffers missed the 50 +- 3 % duty target at typical in scratch runs of the ring with ideal bias currents.

- A single ac-coupled, self-biased inverter on `inp` (with a copy on `inn` as a load) gave 52.4 to 53.6 %. It slices each output at its own mean, and the ring's single-ended waveform is not symmetric about its mean: the low level sits flat near vss while the top is rounded. Slicing at the mean is then not the same as slicing at the crossing of `inp` and `inn`.
- A pmos pair with an nmos mirror load, ac-coupled into a self-biased inverter, gave 53.6 to 55.5 %. The mirror delays one input's path, so the amplifier output loses the half-period symmetry of the differential input.

Fix: one ac-coupled self-biased inverter on each input, with a weak cross-coupled inverter pair between their outputs. The circuit is the same with `inp` and `inn` swapped, so an edge at one differential crossing is the mirror image of the edge at the next. The output inverter hangs on one side and a dummy inverter of the same size, driving 2 fF, on the other. Duty at typical went to 50.35 to 50.70 % over bands 0, 4 and 7.
