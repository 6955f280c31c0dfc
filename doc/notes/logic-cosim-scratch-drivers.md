# Scratch co-simulation decks stop with kit buffer drivers

The first scratch decks of the logic with its bridges drove ref, rst_n, q1, q2 and fb from sources through kit BUFx2 cells, as the benches do. At typical they stopped with "timestep too small" at an input edge between 2 and 20 ns, at 2.127 ns (the reset release) in the first one, with "cause unrecorded" or "trouble with node fb".

We bisected the deck. The first-cut logic and its four-input wrapper stopped in the same way once a wire load was added on each input node, and a four-input build of the new logic got through 12 ns but stopped at 19 ns on the node of the unconnected fb driver. The same decks with every input driven from its source through 200 Ω, as the first logic runs were, ran to the end with the new five-input wrapper. The cause therefore lies in the scratch deck's drivers and not in the wrapper or its vectors. We did not find it inside ngspice.

Fix: the scratch checks of the logic drive its inputs through 200 Ω with 20 ps edges. In the whole deck the inputs come from the core's own blocks and wire loads, as in the loop bench, which is unchanged.
