# DAC settling: kicks on the shared bias lines

## What failed

The first array had a bare degenerated source under each switch pair, with the dump switch drain at vdd. In a scratch transient from code 0 to 511 the shared gate line `ib` dropped by 12 mV, and the output came back with the time constant of that line, several nanoseconds. After 3 ns vdac was still 27 mV short of its final value.

## Cause

A source in weak inversion with 0.1 V of degeneration turns a gate error of 1 mV into about 0.7 % of its current, so the gate line has to hold to tens of microvolts. The tail node under a switch pair sat near `sum` when the cell was on and at vdd minus the switch Vgs when it was off, a swing of 0.1 to 0.2 V. Every switching cell coupled that swing into the line through the Cgd of its many-fin source, and the line is a high-impedance node (12.5 kΩ, 0.4 pF).

## Fix

We took these steps in turn, each checked with a scratch run of the 511 to 512 step at typical (and at slow and fast for the last two).

- A cascode (2 fins per LSB, rvt, l = 40n) now sits between each source and its switch pair, so the source drain stays put. The cascode line comes from a pmos diode of the same type and density as the output diode, so it tracks the summing node. The `ib` dip for the 0 to 511 jump fell to 1.8 mV, but the 1-LSB step still had 0.76 LSB of error 0.3 ns after the edge.
- The switches are rvt and sized per weight so that both are saturated at the cell current. The tail then sits at vdd minus the same Vgs whichever side conducts, and swings only 5 to 16 mV. Typical then settled in 0.43 to 0.47 ns, but slow took 1.07 ns.
- `ib` carries 2 pF and the cascode line 8 pF (both scaled by cap_scale). With 2 pF on each line the slow corner settled in 0.39 ns but typical took 0.66 ns, because the cascode line still moved. With 8 pF on the cascode line all three corners settled within 0.4 ns.
- The pedestal cascode is a 192-fin lvt device, which keeps the summing node near 43 fF (a 3.9 GHz pole at 1.1 kΩ).

The `dacsweep` figures in "DAC: segmented current-steering array" confirm 0.3 to 0.4 ns at vdac and at the ring diode at all three corners. The step has not been measured with mismatch. The decoupling capacitors are large (10 pF in all) and are the first thing to revisit if the DAC is drawn.
