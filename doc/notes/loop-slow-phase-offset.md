# Slow corner settles at the edge of the lock window

At the slow corner (ss, 0.665 V, 110 °C, 4.0 GHz, band 4) the whole-deck loop with the PFD's first output stage settled from +40 ps and tracked with the code dithering by one LSB, but its phase error drifted to about -10 ps and stayed there. The CI run read a mean of -9.38 ps (7.76 ps pp, still drifting) over the last 32 of 60 cycles, and a development run of 80 cycles settled at -10.39 ps (2.90 ps pp). Both exceed the 10 ps lock window somewhere in the window, so `locked` read 0. At typical the same loop settled near -4 to -5 ps.

A negative error means `fb` leads `ref` in lock, which is where the pump's net charge is zero. The cause was the PFD's drive into the pump switches. Each output was a 3-fin pmos and 2-fin nmos inverter, but `up` and `upb` each carry a 32-fin pmos switch gate and `dn` and `dnb` a 16-fin nmos one.

## PFD and pump offset

A scratch deck of the PFD, pump, pump buffer and bias on transistors, wired as in the core, with `icp` = 1, `ref` and `fb` from kit buffers at 250 MHz and `vf` held by 100 pF, swept `fb` - `ref` from -15 to +15 ps in 5 ps steps. We took the offset at which the net charge into `vf` over a reference cycle is zero. These are schematic figures from a scratch deck, without mismatch.

| Corner | `vf` | Zero charge, old output stage | Zero charge, new output stage |
|---|---|---|---|
| Typical (tt, 0.70 V, 25 °C) | 0.30 V | -1.9 ps | -0.2 ps |
| Slow (ss, 0.665 V, 110 °C) | 0.33 V | -5.4 ps | -0.5 ps |
| Fast (ff, 0.735 V, -20 °C) | 0.30 V | -2.9 ps | -0.1 ps |

With the old stage the pump took 6.2 ps worth of net charge from the PFD at zero offset at slow, which is about half of the loop's -10 ps. The cause was the shape of the PFD's edges at the switch gates, because the pump's switches steer near the ends of the gate swing (see the note on the PFD outputs and the pump switches). Each PFD output now has a 2-fin inverter and an output inverter sized for its switch gate, and the offset is within 0.6 ps at all three corners.

## Loop result

With the new output stage a development run of the `loop` bench at slow (schematic) settled from +40 ps to a mean of -3.32 ps (6.20 ps pp) over the last 32 of 60 cycles, at code 373 from preset 373, and `locked` read 1. The sign runs moved the code by +2 and -1. The fast corner cannot show the change yet, because its whole deck still has no operating point.
