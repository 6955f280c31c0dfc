# Comparator phases ended inside the decision and in the wrong order

Two timing faults of the phase generator gave wrong decisions at ±0.25 mV and ±1 mV at typical.

- Φ2 fell about 40 ps after the falling edge of `clk`, while the latch was still regenerating on a 1 mV input. The charge that the opening input switch put on the plus gate reached the latch through the pre-amplifier during the decision.
- At the end of auto-zero the clear switches of the latch-side plates took Φ1b, which switches after Φ1. The Φ1 input switch therefore opened first, its charge moved the pre-amplifier outputs, and the clear switches stored part of that step. The stored error was 0.4 to 0.55 mV at the latch input.

Fix:
- The NAND that makes `request_b` has a weak pull-down (two 60 nm devices in series) and 3 fF on its output, so Φ2 now falls 141 ps and Φ1 rises 171 ps after the falling edge at typical, long after the latch has resolved at 33 ps.
- The clear switches take `request_b`, whose rising edge is fast, and the NOR that ends Φ1 has a 40 nm pull-down. The latch-side plates are released before the input switch moves, and the stored error at the latch input fell below 0.05 mV.

The rebuilt cell keeps the weak pull-down of `request_b` and releases the latch inputs before the stage inputs and both before the input switches move. Φ1 and Φ2 now come from a cross-coupled NAND pair (see Input switches pumped charge from vdac into vf).
