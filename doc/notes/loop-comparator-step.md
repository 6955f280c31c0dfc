# Open-loop runs stopped at the first comparator decision

With the open-loop runs' `vf` held at 0.30 V (see the note on the open-run `vf`), both gain-fit runs stopped with "timestep too small" at 4.58 ns, about 70 ps after the first falling `ref` edge. The same decks with `vf` at 57 mV had run through, because the comparator then saw 250 mV of overdrive and regenerated in a step or two. With 30 to 40 mV the latch regenerates over several tens of picoseconds, and the loop deck's step cap of 5.7 ps (50 steps a ring cycle) is too coarse for it. The comparator's own bench had shown the same at a 10 ps cap, and also that a coarse step can make the latch fall the wrong way with no error at all.

Fix: the loop bench adds a dummy PWL source, not connected to the circuit, with a breakpoint every 2.5 ps from 10 to 120 ps after each falling edge of the `ref` source. ngspice must land on every breakpoint, so the step stays under 2.5 ps while both comparators decide. The failing gain-fit run then completed its 14 ns in 3,057 points and 180 s, against about 2,500 points before. The cost is about 180 extra points per reference cycle.
