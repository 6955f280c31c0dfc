# Open-loop runs stopped at the first comparator decision

With the open-loop runs' `vf` held at 0.30 V (see the note on the open-run `vf`), both gain-fit runs stopped with "timestep too small" at 4.58 ns, about 70 ps after the first falling `ref` edge. The same decks with `vf` at 57 mV had run through, because the comparator then saw 250 mV of overdrive and regenerated in a step or two. With 30 to 40 mV the latch regenerates over several tens of picoseconds, and the loop deck's step cap of 5.7 ps (50 steps a ring cycle) is too coarse for it. The comparator's own bench had shown the same at a 10 ps cap, and also that a coarse step can make the latch fall the wrong way with no error at all.

Fix: the loop bench adds a dummy PWL source, not connected to the circuit, with a breakpoint every 2.5 ps from 10 to 120 ps after each falling edge of the `ref` source. ngspice must land on every breakpoint, so the step stays under 2.5 ps while both comparators decide. The failing gain-fit run then completed its 14 ns in 3,057 points and 180 s, against about 2,500 points before. The cost is about 180 extra points per reference cycle.

## With the rebuilt comparator

The rebuilt comparator (four auto-zeroed stages and a StrongARM latch) needs a step of 2 ps from 10 ps before to 60 ps after each falling edge of its `clk`, and 10 ps through its phase changes up to 150 ps after the rising edge and 300 ps after the falling edge (see the note on the comparator step cap). Its own bench places these windows from its clock source. In the loop deck the clock of both comparators is `ref`, which follows the source through the kit driver, about 12 ps later at typical. The deck now places the same windows from the source edges and stretches each one over a clock delay of 0 to 60 ps, which leaves room for a slower driver at the slow corner. A window no finer than the run's own step cap (5.7 ps at 50 steps a ring cycle, 1.4 ps at 200) is left out, so the loop runs keep only the 2 ps windows from 10 ps before to 120 ps after each falling source edge, 65 breakpoints a reference cycle. The runs at 200 steps a cycle are finer than the windows throughout.

The first-stage gates of both comparators float in the whole deck's operating point, at 0.153 V against a `vb` of 0.382 V at typical. We did not start them at `vb` as the `dcc` bench does. The plus plate sits on `vdac` while the cell auto-zeroes, so the charge of the first gate reset is drawn from `vdac` and not from `vf`. In the gain-fit run at code 384 of the bench's run at typical (schematic), `vdac` read 46 mV high 0.4 ns after the first falling source edge against 34 to 39 mV after the later ones, it was back within 0.7 mV of its level 1 ns after each edge, and `vf` moved by less than 0.1 mV.
