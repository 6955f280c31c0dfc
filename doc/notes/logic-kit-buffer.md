# Kit buffer view: extracted netlist too slow and numerically fragile

The logic reaches the analog blocks through 38 kit buffers (BUFx2_ASAP7_75t_R). The first scratch runs of the logic shell used the kit's extracted view of the cell, which is what signoff supplies for a kit cell by default.

- A single buffer from the extracted view failed its operating point: gmin and source stepping failed and every internal node was NaN. The view holds two resistors of 1e-5 Ohm on the net between the two stages. The run needed `.option klu rshunt=1e9` at every corner.
- The 38 extracted buffers (228 transistors and 3,230 nodes) took 233 to 277 s for 100 ns at typical, at 6.2 Newton iterations a point. Scaled to the 600 ns settling run that is 23 to 28 minutes for the logic shell alone.

Fix: the benches use the kit's transistor view of the buffer (the four devices of its .cdl netlist, with a wire load on its inner net but no junction geometry, because with our junction estimate on its devices the whole loop deck found no operating point), copied at build time by scripts/kitcells.tcl and named in the `BUFx2_ASAP7_75t_R` entry of the sign-off configuration. The same 100 ns run took 34 s at 2.2 iterations a point and needs no solver option. The line delay from the reference edge to a DAC line is 29 to 31 ps in this view against 42 to 44 ps extracted, and the loop's timing has more than 1.9 ns of margin on both.
