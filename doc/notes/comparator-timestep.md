# Comparator decisions need a step cap of 2 ps

With a step cap of 10 ps the first `cmp` decks stopped with "timestep too small" a few tens of picoseconds after a falling edge of `clk`, at a different edge in each variant. ngspice named the input node of a kit buffer, `ib` or the `clk` input, but those nodes were quiet at the time.

- With the kit's extracted view of the buffer and the default sparse solver, the operating point failed (every buffer node NaN) or the run crawled at femtosecond steps. `.options klu` cured the operating point at typical, and one fast-corner deck also needed `rshunt=1e9`. The transistor view of the buffer that the benches now use needs neither.
- The step failures remained. With KLU the accepted points before a failure were 10 ps apart straight through the latch's regeneration, which takes about 10 ps. The step control did not shorten the step across the decision, and the next Newton solve failed. The comparator alone with ideal sources ran at 10 ps and failed at 80 ps, and the full bench failed at 10 ps and ran at 5 ps.
- Trap damping (`xmu`), gear integration, `itl4` and looser tolerances did not help. A 50 fF capacitor on `ib` did not help either.

With the transistor view of the buffer and a 10 ps cap, the final bench at typical no longer died, but 14 of its 24 decisions and all 4 held decisions came out wrong. The solver stepped across the regeneration and the latch fell the wrong way. This failure is silent, so it is worse than the abort. The same bench at 5 ps gave no error.

Fix: the bench caps the step at 2 ps, which ran without error at every corner and at the two crossings. A 140 ns run takes 70,883 points and 91 to 98 s. The loop deck must cap its step at 2 ps near the falling edge of `ref` while a comparator is in it, or its decisions cannot be trusted.

The `comparator` testbench cannot afford a 2 ps cap over a whole run. Its decks cap the step at 20 ps and use breakpoints to hold it at 2 ps from 10 ps before to 60 ps after each falling edge of `clk` and over the first 0.4 ns, where the latch leaves the balance point of the operating point, and at 10 ps through the phase changes after each edge. Without these windows, runs stopped with "timestep too small" at the phase changes, and ngspice named `iref` or `ib` as before. Gear integration let a few more seeds through than trap. A run that still stops is repeated with the cap at 10 ps everywhere, which at fast was needed for 6 of 24 searches. With the bias block in the deck more seeds stopped, so the cell's `ib` takes an ideal 10 µA there.
