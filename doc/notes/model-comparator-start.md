# Comparator offset deck stopped at one corner or another

The model bench's first comparator deck held both comparators with the bias block and the clock through a kit buffer, and capped its step at 20 ps outside breakpoints every 2.5 ps for 110 ps after each falling edge, as the loop deck does. It stopped with "timestep too small", mostly naming `iref`, at every change we tried.

| Deck | Typical | Slow | Fast |
|---|---|---|---|
| clock low at the start, 20 ps cap | stopped at 0.3 ns | | |
| clock high at the start, `.ic` on `q` and `qb`, 20 ps cap | ran | | |
| the same with a 10 GOhm shunt on every node | ran | stopped at 2.63 ns | |
| the same, comparators asleep through the first falling edge, 250 ps windows | stopped at 3.24 ns | ran | |
| the same with a 10 ps cap | ran | ran | stopped at 12.5 ns |
| the same with gear integration, or a 5 ps or 2 ps cap | | | stopped at 3.2 to 6.5 ns |
| the cmp bench's setup (ideal 10 µA bias, 2 ps cap) with both comparators | | | stopped at 18.5 ns |

## Cause

With the clock low in the operating point the latches evaluate with equal inputs, and Newton places them and the SR latch behind them at their balanced point (the note on latches left metastable by the loop's operating point). With the clock high the storage capacitors' latch-side plates float until the first auto-zero, so the first decision starts from whatever the operating point left there. Once those were handled, each remaining stop fell at a phase change or a decision, at a different edge for each cap and corner, and the node named was the bias input, even with an ideal bias source. We did not find one cause behind them.

## Fix

Each comparator has a deck of its own, built as the cmp bench's deck, which runs at every corner: the clock low at the start, the step capped at 2 ps throughout, no shunt and no initial conditions, with the bias block in place of the cmp bench's ideal source. Both decks ran at the fast corner (32,885 points, 71 and 79 s of CPU for 16 decisions). The bench now takes 9 decisions for the tracking comparator and 5 for comparator 2.
