# PFD outputs too weak for the pump's switch gates

Each PFD output was a single inverter of 3 fins of pmos and 2 or 4 fins of nmos. In the core, `up` and `upb` each drive the gate of a 32-fin pmos switch and `dn` and `dnb` that of a 16-fin nmos switch. With that load the outputs took 16 to 23 ps from 10 to 90 % at typical and slow, and the edges that start and end a pulse had different shapes.

## Cause

The switches steer at the ends of the gate swing, not at `vdd`/2. The pmos pair has its source on the UP source's drain, about 0.35 V, so a pmos switch conducts only while its gate is below about 0.1 V. The nmos pair has its source near 0.29 V and conducts only while its gate is above about 0.55 V. The UP source therefore stops feeding `dump` as soon as `up` starts to rise, and stops feeding `vf` as soon as `upb` starts to rise. In between it charges its own drain and hands that charge to `vf` when `upb` reaches the bottom. The charge into `vf` follows the time between the starts of the rising edges of `up` and `upb`, and the charge out of `vf` the time between the starts of the falling edges of `dnb` and `dn`.

In the old stage `up` rose slowly behind the pass gate (23 ps at slow) while `upb` rose faster (16 ps), and `dnb` fell in 8 ps while `dn` fell in 16 ps. Measured at `vdd`/2 the pulses were matched, but the UP window opened about 5 ps early at slow. With ideal drives of equal shape, 5 or 25 ps edges alike, the same pump gave zero net charge within 0.7 ps of zero offset at typical and slow, so the pump itself is not the cause.

## Fix

Each output now has two inverters. `up` comes from `up_keep` and `upb` from `up_pass`, each through a 2-fin inverter into an 8-fin pmos and 6-fin nmos output inverter. The `dn` side is the same with a 6-fin pmos and 6-fin nmos output inverter. The two chains of a side are alike, so the two edges that bound a window have the same shape. The PFD grows from 44 to 52 FinFETs and its ports are unchanged.

The edges are now 8 to 12 ps at slow. `upb` crosses about 4 ps after `up` at slow, against 2 ps before. That leaves both pmos switches briefly off at the start of a pulse, but the UP source's drain passes its charge on to `vf`, and the net charge stays balanced.

## Results

A scratch deck held the PFD, pump, pump buffer and bias on transistors as the core wires them, with `icp` = 1, `ref` and `fb` from kit buffers at 250 MHz and `vf` held at a fixed level by 100 pF. Each offset of `fb` against `ref` ran for one reference cycle after two at zero. We integrated the current into `vf` over each cycle and took the offset of zero net charge. These are schematic figures without mismatch.

| Corner | `vf` | Old stage | New stage |
|---|---|---|---|
| Typical | 0.30 V | -1.9 ps | -0.2 ps |
| Slow | 0.33 V | -5.4 ps | -0.5 ps |
| Slow | 0.20 V | not run | +0.4 ps |
| Fast | 0.30 V | -2.9 ps | -0.1 ps |

At fast, offsets of -2, -1, +1 and +2 ps gave -3.2, -1.5, +1.9 and +3.5 ps of charge in units of 25 µA, so the new stage has no dead zone. The PFD's own energy, switch gates included, rose from 8.7 to 11.4 fJ a cycle at typical, about 0.7 µW more.

A larger pass gate (2 fins each way) moved the zero to +2.8 ps at slow, because it speeds one chain against the other. The pass gate stays at 1 fin.
