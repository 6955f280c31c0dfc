# No operating point for the whole deck at the fast corner

At the fast corner (ff, 0.735 V, -20 °C) the `loop` bench stops in its first ngspice run, the operating point with the reference at rest and the pump disabled. Direct Newton, dynamic and true gmin stepping, source stepping and the transient operating point all fail, and the singular-matrix warnings name nodes in the CML-to-CMOS header, the tracking comparator, the PFD, the duty comparator's tails and a DAC unary switch. The same setup converges at typical and slow.

We tried, each on the same deck:

1. the typical setup, KLU with a 10 GΩ shunt on every node;
2. a nodeset of 0.3 V on the DAC's `ib` line, which cured the DAC bench at fast;
3. shunts of 1 GΩ and 0.1 GΩ;
4. band 3 in place of band 2;
5. a 10 ns supply ramp from 0 V with `uic`, whose final state was then given as the nodeset of every node.

All five failed.

## Bisection of the deck

We then took the failing deck from `signoff sim` at fast and ran copies of it by hand, one ngspice process each, with the 10 GΩ shunt and KLU unless stated.

6. The unchanged deck at typical and slow. Both converge, but only by source stepping: direct Newton, dynamic gmin and true gmin stepping fail at every corner. The margin is thin everywhere and fast is only the corner where source stepping gives out as well.
7. The printed typical operating point. Every line from the logic reads 0 V, including `div_rst`, `trim4` and the code and band lines, and `q1` and `q2` sit at 0.35 V. The co-simulated logic drives nothing during the operating point, so the deck is solved with code 0, band 0 and the divider out of reset, not at the reset code. The RTL holds `div_rst` high while `rst_n` is low.
8. The core alone, with every logic line tied to 0 V by an ideal source, `ref` at 0 V and `q1`, `q2` on 1 fF. It fails at fast like the whole deck, so the co-simulation is not the cause.
9. Blocks removed from that core, with their outputs tied to levels from the typical operating point. Bias, DAC, ring and CML-to-CMOS buffer converge by direct Newton in 2 s. Adding the duty corrector and detector still converges. Adding the divider fails. With the divider removed, or with `div_rst` tied to the supply, the whole core converges at fast by source stepping.
10. The divider alone with its clock held at 0.578 V, the level that the CML-to-CMOS buffer gives with the ring at its balanced point at fast. It fails. The div2 alone and the div678 alone each converge, but only by gmin stepping, and a DC sweep of the div2 clock shows one branch with a steep step near 0.35 V. With the clock between the rails every clocked device of the TSPC stages conducts a little, the stages form a closed loop of high gain, and Newton cannot find that point once two such stages are in cascade.
11. A 1 S source that pulls `div_rst` to the supply while time is below 20 ps, matching the reset state of the RTL. It made the operating point fail at typical too, so we dropped it.
12. The whole deck with the divider's reset pin tied to the supply inside a copy of the core. It converges at typical and still fails at fast. The same with the co-simulation replaced by 0 V sources behind the kit output buffers fails at fast as well, with or without the divider parked.

13. With the comparator latches settled by a 1 MΩ pull-up on each `qb` in the operating-point run, which the bench now carries for another reason (see the note on the comparator latches), `q1` and `q2` no longer sit at half the supply. The deck still fails at fast.
14. The same with the divider's reset pin also tied to the supply in a copy of the core. It still fails at fast, now naming nodes in the output buffer, the CML-to-CMOS buffer, the duty detector, the bias and a DAC unary cell.

## Findings

The divider with a clock stuck between the rails and its reset released is one cause. This state cannot occur in the chip during reset, because the logic holds `div_rst` high, and it only arises because the logic drives no level during the operating point. It is not a fault of the divider.

A second cause remains in the part of the deck that run 8 left out, which is the kit buffers around the logic and the reference and reset drivers. The comparator outputs `q1` and `q2` at their metastable point were a likely candidate, but runs 13 and 14 rule them out as the only other cause.

## Status

The fix is still open. The next step is a bench-side way to put every logic line at its reset level during the operating point for all corners, because the later runs take their nodeset from it. Until then `lock_every_corner` and `deterministic_jitter` stay open at fast in `signoff/pending`.
