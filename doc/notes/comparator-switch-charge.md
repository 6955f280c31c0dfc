# Input switches pumped charge from vdac into vf

The first build of the capacitive input took about 85 aC out of the comparator into `vf` in every cycle at 0.30 V, with `vf` equal to `vdac` (typical, no mismatch, 8-fin slvt switches, full cycle of the current in series with `inp`). That is 3.4 ps of static phase error at 25 µA, more than the 3 ps that the plan gives the comparator. Slowing the turn-off edges of both switches did not help (92 aC).

Within a cycle the charge moved when the Φ2 switch closed. The plate had risen by 1.7 mV while it floated between Φ1 and Φ2, and that charge flowed into `vf`. In the Φ1 switch the pmos turned off last, one inverter after the nmos, so the rising gate of the pmos coupled onto the floating plate. In the Φ2 switch the nmos turned off last. The two switches therefore left charge of opposite sign on the plate, and the difference moved from `vdac` to `vf` every cycle.

Fix: Φ1 and Φ2 come from a cross-coupled NAND pair that drives the pmos gates, and each nmos gate follows through one inverter, so in both switches the nmos turns off last and their feedthrough cancels. The same scratch run then gave +3, 0 and -17 aC per cycle at 0.15, 0.30 and 0.55 V.

In the `comparator` testbench, with `vdac` behind 10 kΩ and the 12-fin switches of the final cell, the charge at the offset is 2 to 11 aC at code 0, about 37 aC at the code where the loop settles and 86 to 95 aC at code 1023 (typical). It grows with the common mode because the pmos carries more channel charge as `vf` rises, and its split between the plate and `vdac` depends on the impedance of `vdac`.
