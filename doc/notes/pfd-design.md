# Three-state PFD

The PFD follows the TSPC phase-frequency detector with a reset delay in the thesis "Phase-locked loop with reduced spur size using a delta-sigma modulator and a spur reduction circuit", section 3.3.1. Two TSPC flip-flops with their data input tied high are set by the rising edges of `ref` and `fb`. An AND of the two outputs, delayed by two inverters, clears both. The cell is `cells/pfd.sch` and holds 52 FinFETs.

## Ports

| Port | Direction | Function |
|---|---|---|
| ref | in | reference clock, 250 MHz, from a kit buffer |
| fb | in | divider output, from div678 |
| en | in | 0 holds `up` and `dn` low, static, from a kit buffer |
| up, upb | out | 1 (and `upb` 0) while `fb` is late, to the pump's source switch pair |
| dn, dnb | out | 1 (and `dnb` 0) while `fb` is early, to the pump's sink switch pair |
| vdd, vss | supply | |

## Operation

- Each flip-flop has a first node (`up_first`, `dn_first`) that is precharged high through two pmos in series while its clock is low and `reset` is low. The rising clock edge then pulls the latch node (`up_latch`, `dn_latch`) low through two nmos in series, and the output is asserted.
- `request` is the OAI21 of the two latch nodes and `en`. It rises when both latches are low or when `en` is 0. Two inverters delay it into `reset`, which pulls both first nodes low, and each latch node rises through its 3-fin pmos.
- With `en` at 0, `reset` stays high, both first nodes are held low and both latch nodes high. No node is dynamic in that state.
- `up_keep` is the inverse of `up_latch`, and `up_pass` follows `up_latch` through an always-on pass gate that stands in for an inverter's delay. `up` is two inverters behind `up_keep` and `upb` two inverters behind `up_pass`, a 2-fin stage and then an output inverter of 8 fins of pmos and 6 of nmos for the pump's 32-fin pmos switch gates. The `dn` side is the same, with output inverters of 6 fins each way for the 16-fin nmos switch gates.
- The pump's switches steer near the ends of the gate swing, so the charge of a pulse follows the start of each edge rather than its middle. The two chains of a side are alike so that the edges that open and close a pulse have the same shape (see pfd-pump-drive.md).

## Static hold

A TSPC flip-flop keeps its state on floating nodes, and at 250 MHz a state can last several cycles while `fb` is missing or slow. At the slow corner (110 °C) an lvt nmos leaks 1.5 nA a fin and an lvt pmos 3.9 nA a fin, so we hold each node that can float for long.

- Each latch node has a weak inverter pair (rvt, 40 nm, 1 fin) driven from its `*_keep` node.
- A high first node is held by a weak pmos (rvt, 40 nm) gated by the latch node.
- A low first node floats while the clock is still high after a reset. Its only pull-up leak is the clocked pmos, an rvt 40 nm device that leaks 0.25 nA against 3 nA for the 2-fin lvt clear device, so the node drifts toward vss.

## Results

The `pfd` bench drives `ref`, `fb` and `en` from ideal sources through kit buffers with 20 ps edges. Two cycles run with `en` low and `fb` 1 ns late, one settles at zero offset, and then each `fb` offset of -40, -10, 0, +10 and +40 ps gets one reference cycle. `up` and `upb` each carry a 32-fin pmos lvt gate and `dn` and `dnb` a 16-fin nmos lvt gate, as in the pump, with source and drain at 0.35 V, and each output its wire load. Widths are taken at `vdd`/2. The figures come from the schematic (transistors) without mismatch, run with `signoff sim` on a copy of `signoff/giga_retain.toml`, bench `pfd`, at each corner.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| reset_ps (pulse width, offset 0) | 41.16 | 56.62 | 31.83 |
| net_ps_m40 | -40.98 | -41.26 | -40.99 |
| net_ps_m10 | -10.69 | -10.70 | -10.87 |
| net_ps_0 | 0.34 | 0.30 | 0.16 |
| net_ps_p10 | 11.12 | 11.17 | 10.97 |
| net_ps_p40 | 41.62 | 41.88 | 41.21 |
| narrowest pulse (up_ps_m10) | 37.52 | 52.37 | 28.62 |
| skew_ps, worst of every edge | 2.86 | 4.11 | 2.11 |
| disabled_mv, outputs with `en` low | 0.00 | 0.04 | 0.00 |
| power_uw, loads included | 2.82 | 2.54 | 3.40 |
| cpu_s (16,682 points) | 21.0 | 19.0 | 19.1 |

`net_ps` follows the offset with a gain of about 1.03, because with aligned edges both latch nodes switch the request gate together and the reset comes about 1 ps later than with one latch already low. The narrowest pulse is the early side's at small offsets. At fast it is 28.6 ps, below the 30 ps that the aligned pulse meets, so the pump's switches should be checked at that width. `skew_ps` is the distance between the middles of `up` and `upb` (or `dn` and `dnb`). It says little about the pump's charge, which a scratch deck of PFD and pump measures instead (see pfd-pump-drive.md). There the offset of zero net charge is -0.2 ps at typical, -0.5 ps at slow and -0.1 ps at fast.

With the earlier single output inverter (3 fins of pmos, 2 or 4 of nmos) the same bench at typical gave a reset pulse of 39.82 ps, net_ps_0 of -2.59 ps, a skew of -2.48 ps and 2.14 µW. With the 3-fin switch pairs that the bench carried before, it gave 41.74 ps, -0.16 ps, 1.78 ps and 1.90 µW.

## Checks outside sign-off

- The same bench ran at two crossings. Slow and cold (ss, -20 °C, 0.665 V) gave a reset pulse of 49.51 ps, net_ps_0 of 0.61 ps and a skew of 3.58 ps. Fast and hot at low supply (ff, 110 °C, 0.665 V) gave 39.75 ps, 0.06 ps and 2.94 ps. `net_ps` was within 1.7 ps of the offset in both.
- A scratch run of the earlier sizing at the slow corner with `en` low and both clocks running kept `up` and `dn` at 0. With `en` high and `fb` missing for four reference cycles, `up` stayed at the rail and the first returning `fb` edge cleared it. The output stage does not take part in either, and we have not repeated them.
- Mismatch was not run. The `pfdcp` bench carries the seeds.
