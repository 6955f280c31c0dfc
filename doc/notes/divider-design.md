# Feedback divider

The divider takes the CMOS ring clock from the CML-to-CMOS buffer and gives `fb` at 250 MHz in lock. A TSPC divide-by-2 (`cells/div2.sch`, 13 FinFETs) drives a TSPC divide-by-6/7/8 (`cells/div678.sch`, 70 FinFETs), and `spice/divider.spice` connects them with the wire load of their shared net `half`. The ÷6/7/8 is a Johnson counter in the single-phase dynamic style of the E-TSPC divider in the thesis "Phase-locked loop with reduced spur size using a delta-sigma modulator and a spur reduction circuit", section 3.3.6.

## Ports

| Block | Port | Direction | Function |
|---|---|---|---|
| divider | clk | in | ring clock, rail to rail |
| divider | rst | in | 1 holds both stages reset and `fb` low, from a kit buffer |
| divider | sel0, sel1 | in | 00 gives N = 12, 01 gives 14, 10 gives 16, from kit buffers |
| divider | fb | out | to the PFD, only the rising edge is used |
| div2 | clk, rst, out | in, in, out | `out` toggles on each rising edge of `clk` |
| div678 | clk, rst, sel0, sel1, out | in, in, in, in, out | `out` rises once every 6, 7 or 8 rising edges of `clk`, `rst` is retimed inside |

All blocks have `vdd` and `vss` last.

## div2

- The flip-flop is the positive-edge TSPC type. An input latch is open while `clk` is low, a precharge stage evaluates on the rising edge, and an output latch holds `outb` while `clk` is low. `outb` feeds the input, and a 2-fin inverter drives `out` into the div678 clock.
- `rst` cuts the precharge pmos and pulls the precharge node low. That turns the output latch's pmos on, so `outb` is high and `out` is low whether the ring runs or not. After `rst` falls, the first rising edge of `clk` raises `out`.
- Every device but the reset pmos and the output inverter has 1 fin, and div2 still divides at 18 GHz at the slow corner.

## div678

Each TSPC flip-flop inverts, so the latch nodes carry `count1` = NOT Q1, `count2` = Q2 and `count3` = NOT Q3 for a Johnson counter Q1 to Q4. The output inverter makes `out` = Q3 and also feeds flip-flop 4, so `count4` = NOT Q4. The input stage of flip-flop 1 is an OAI22 whose pull-up network sits above its clocked pmos. It sets D1 = (NOT Q3 OR sel1) AND (NOT Q4 OR divide6), where `divide6` is the NOR of `sel0` and `sel1`.

| sel1 sel0 | D1 | Cycle | N with div2 |
|---|---|---|---|
| 00 | NOT Q3 | 6 states of Q1 to Q3 | 12 |
| 01 | NOT Q3 AND NOT Q4 | 7 states, 1111 skipped | 14 |
| 10 | NOT Q4 | 8 states | 16 |

Code 11 also divides by 8. Every state of one cycle lies in or leads into the other two cycles, so a change of `sel` while running never leaves the counter in an unused state. That follows from the table and was not simulated.

`counter_rst` puts the counter in Q = 1000, which lies on all three cycles. Two nmos clear `count1` and `count2`, and two pmos, gated by a local inverse of `counter_rst`, set `count3` and `count4`. They act on output latch nodes that float while the clock is low.

## Reset release

`rst` resets div2 directly and div678 through a retiming flop inside div678, so the counter leaves reset on a known edge of `half`.

- The flop is a positive-edge TSPC flop on `clkb`, the inverse of div678's clock, so it samples `rst` on the falling edge of `half`. Its output inverter drives `counter_rst`.
- `rst` clears the flop's input node at once, and through `rst_inverse` a pmos pulls its precharge node high. While div2 is held in reset `half` is low and `clkb` high, so the output latch passes that at once and `counter_rst` follows `rst` up without a clock edge.
- When `rst` falls, div2 raises `half` on the next rising edge of `clk`. The flop releases `counter_rst` about 30 ps after the following falling edge of `half`, in the middle of its low phase and a full `clk` period before the counter's next clock edge.
- During the first high phase of `half` the counter is still in reset while its flops evaluate. Only `count2` is then driven against its clear device, whose 1-fin nmos holds it low, and the node settles low before the release.

After release the counter steps 1000, 1100, 1110 on the second and third rising edges of `half`, so `fb` rises on the fifth rising edge of `clk` after `rst` falls. The release of div2 has a setup time. In a scratch sweep of the release phase at 4 GHz with the earlier circuit, `rst` falling (at the pin, 50 %) up to 17 ps before a rising edge of `clk` at slow, or up to 9 ps before at fast, let that edge pass, and `fb` came one input cycle later. The latency from the first edge that div2 takes is fixed, and the division is exact in either case.

The flop's output latch floats while `half` is high. With the ring stopped and `rst` low it would leak, so the logic must hold `rst` high whenever the ring is off, as the standby sequence does.

## Results

The `divider` bench drives `clk` from an ideal pulse with 15 ps edges through one kit buffer and `rst`, `sel0` and `sel1` through kit buffers. `fb` carries a copy of the PFD's `fb` input gates (1 fin of rvt pmos at 40 nm and 2 fins of lvt nmos) and its wire load. The ratio is the count of input rising edges between consecutive `fb` rising edges. The figures come from the schematic (transistors) without mismatch, run with `signoff sim signoff/giga_retain.toml divider --corner NAME`.

The table holds the built circuit at typical, from `signoff sim signoff/giga_retain.toml divider --corner typical` on this branch. Each nominal run releases the reset, counts two `fb` periods, asserts the reset again and releases it once more. The bench was not rerun at slow and fast with the retimed release.

| Figure | Typical |
|---|---|
| ratio_n12, ratio_n14, ratio_n16 at 3.0, 3.5 and 4.0 GHz, both releases | 12, 14, 16 |
| ratio at 2.4 and 7.0 GHz, N = 12, 14, 16 | 12, 14, 16 |
| first_fb_cycles, every N, after both releases | 5 |
| reset_fb_mv, every N, before the first release and while held | 0 |
| fb_rise_ps and fb_fall_ps, worst | 7.84 and 8.05 |
| power_uw_n16, both stages at 4.0 GHz | 8.84 |
| div2_max_ghz | 22 |
| cpu_s (95,507 points) | 308.5 |

Before the retimed release the same bench gave 3 cycles to the first `fb` edge at every corner, 6.95 µW at N = 16 and a div2 top of 24 GHz at typical, 18 GHz at slow and 32 GHz or more at fast.

`div2_max_ghz` is the last point of 2.5, 5.5, 8, 10, 12, 14, 16, 18, 20, 22, 24, 28 and 32 GHz up to which div2 divides by exactly 2 with `half` swinging within 10 % of each rail. At slow it still divides at 20 GHz, but `half` then stops at 0.14 V, because its 2-fin inverter cannot discharge the div678 clock load in 50 ps. At fast the search ends at 32 GHz with no failure. The ring's top frequency is 8 GHz at fast and 5.5 GHz at slow.

## Checks outside sign-off

- Before the retimed release the same bench script ran under hand-written headers at two crossings. Slow and cold (ss, -20 °C, 0.665 V) and fast and hot at low supply (ff, 110 °C, 0.665 V) both gave every ratio exact, 3 cycles to the first `fb` edge, `fb` edges under 9 ps, and a div2 top of 20 and 24 GHz. They were not rerun.
- Mismatch was not run.
