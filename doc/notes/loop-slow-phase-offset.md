# Slow corner settles at the edge of the lock window

At the slow corner (ss, 0.665 V, 110 °C, 4.0 GHz, band 4) the whole-deck loop settles from +40 ps and tracks with the code dithering by one LSB, but its phase error drifts to about -10 ps and stays there. The CI run read a mean of -9.38 ps (7.76 ps pp, still drifting) over the last 32 of 60 cycles, and a development run of 80 cycles settled at -10.39 ps (2.90 ps pp). Both exceed the 10 ps lock window somewhere in the window, so `locked` reads 0. At typical the same loop settles near -4 to -5 ps.

A negative error means `fb` leads `ref` in lock, which is where the pump's net charge is zero. Our first suspect is the PFD's drive into the pump switches. Each output is a 3-fin pmos and 2-fin nmos inverter, but `up` and `upb` each carry a 32-fin pmos switch gate and `dn` and `dnb` a 16-fin nmos one. A scratch deck of the PFD, pump, buffer and bias at typical, with `vf` held at 0.273 V, gave zero net charge near -3.5 ps, and a scratch run at slow had shown -6.8 ps of net error at zero offset. The rest may be the comparators' kick into `vf`.

Fix, not yet made: size the PFD's output inverters for the pump's switch gates, or add matching dummy gates on `dn` and `dnb`, and load the `pfd` bench with the real switches. The case stays open in `signoff/pending`.
