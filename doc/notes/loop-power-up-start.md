# The loop decks start from a supply ramp

The whole loop deck had no operating point at the fast corner (see the note on the fast corner's operating point), and at typical and slow it found one only by source stepping. The design review (case R17) showed why: the operating point was asked for with `ref` low and `az_en` low, so the tracking comparator's latch sat at its metastable point with its gates floating behind the 10 GΩ shunts, and the ring's only DC solution was its balanced point, which left the CML buffer at trip and the divider, corrector and detector clocked at mid-rail. The chip never holds that state.

## Fix

No loop or power deck asks for an operating point any more. Every run starts at 0 V with `uic` and ramps the supply and the reference current over 1 ns, with the logic in reset.

- One power-up run of the whole deck at the band of the plan comes first: code 512, the reference at rest, the logic in reset, and the ring and its CML buffer held asleep from a line of their own so that nothing runs at the ring's rate. It lasts 200 ns at a 200 ps cap, long enough for the DAC's gate line, the comparators' `vb` and the duty detector to settle, which take 60 to 100 ns.
- Its last point is the start state of every later run. Each core node outside the ring group, `vf` and C1 is held at that state by a 1 S source, scaled with the ramping supply, until 1.5 ns. The clamps stand in for `.ic`, which cannot reach the internal nodes of the BSIM-CMG devices. `vf` and C1 are charged by each run's own sources until 0.3 ns before the reset release.
- The ring gets its kick at 1.2 ns, once the supply is up, and the deck steps at 5 ps or less until 2 ns, because at a 30 ps cap the ramp stopped with "timestep too small".
- The power bench starts its standby run the same way, with `sleep` forced high from outside until the logic drives it.

The power-up run took 38 to 39 s of CPU at each corner (loop bench, schematic, scratch runs of this change). The fast corner now reaches its first reference edge, and its gain fit, open runs and settling run run from it.

The comparators' floating nodes also get a defined state in sleep in the comparator cell (see the note on the comparator's sleep ties), so a latch no longer starts at its metastable point even where a block bench still takes an operating point.
