# Three-state PFD

The PFD follows the TSPC phase-frequency detector with a reset delay in the thesis "Phase-locked loop with reduced spur size using a delta-sigma modulator and a spur reduction circuit", section 3.3.1. Two TSPC flip-flops with their data input tied high are set by the rising edges of `ref` and `fb`. An AND of the two outputs, delayed by two inverters, clears both. The cell is `cells/pfd.sch` and holds 44 FinFETs.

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
- `up` is an inverter behind an always-on pass gate from `up_latch`. `upb` is two inverters, `up_keep` and then the output inverter. The pass gate stands in for the first inverter, so `up` and `upb` cross within about 2 ps. The `dn` side is the same.

## Static hold

A TSPC flip-flop keeps its state on floating nodes, and at 250 MHz a state can last several cycles while `fb` is missing or slow. At the slow corner (110 °C) an lvt nmos leaks 1.5 nA a fin and an lvt pmos 3.9 nA a fin, so we hold each node that can float for long.

- Each latch node has a weak inverter pair (rvt, 40 nm, 1 fin) driven from its `*_keep` node.
- A high first node is held by a weak pmos (rvt, 40 nm) gated by the latch node.
- A low first node floats while the clock is still high after a reset. Its only pull-up leak is the clocked pmos, an rvt 40 nm device that leaks 0.25 nA against 3 nA for the 2-fin lvt clear device, so the node drifts toward vss.

## Results

The `pfd` bench drives `ref`, `fb` and `en` from ideal sources through kit buffers with 20 ps edges. Two cycles run with `en` low and `fb` 1 ns late, one settles at zero offset, and then each `fb` offset of -40, -10, 0, +10 and +40 ps gets one reference cycle. Each output carries the gates of one pump switch pair, taken as 3 fins of nmos lvt and 3 fins of pmos lvt with source and drain at 0.35 V, and its wire load. Widths are taken at `vdd`/2. The figures come from the schematic (transistors) without mismatch, run with `signoff sim signoff/giga_retain.toml pfd --corner NAME`.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| reset_ps (pulse width, offset 0) | 41.73 | 57.12 | 32.34 |
| net_ps_m40 | -41.56 | -41.97 | -41.53 |
| net_ps_m10 | -11.29 | -11.37 | -11.30 |
| net_ps_0 | -0.17 | -0.23 | -0.13 |
| net_ps_p10 | 10.75 | 10.72 | 10.86 |
| net_ps_p40 | 41.23 | 41.46 | 41.18 |
| narrowest pulse (up_ps_m10) | 37.60 | 52.43 | 28.68 |
| skew_ps, worst of every edge | 1.77 | 2.07 | 1.66 |
| disabled_mv, outputs with `en` low | 0.01 | 0.05 | 0.01 |
| power_uw, loads included | 1.90 | 1.70 | 2.31 |
| cpu_s (16,682 points) | 19.1 | 20.4 | 24.8 |

`net_ps` follows the offset with a gain of about 1.03, because with aligned edges both latch nodes switch the request gate together and the reset comes about 1 ps later than with one latch already low. The narrowest pulse is the early side's at small offsets. At fast it is 28.7 ps, below the 30 ps that the aligned pulse meets, so the pump's switches should be checked at that width.

## Checks outside sign-off

- The same bench script ran under hand-written headers at two crossings. Slow and cold (ss, -20 °C, 0.665 V) gave a reset pulse of 50.35 ps and a skew of 1.47 ps. Fast and hot at low supply (ff, 110 °C, 0.665 V) gave 40.18 ps and 1.94 ps. `net_ps` was within 2.0 ps of the offset in both.
- A scratch run at the slow corner with `en` low and both clocks running kept `up` and `dn` at 0. With `en` high and `fb` missing for four reference cycles, `up` stayed at the rail and the first returning `fb` edge cleared it.
- The pump in `cells/cp.sch` drives its switches from 32-fin pmos on `up` and `upb` and 16-fin nmos on `dn` and `dnb`, far above the 3 fins assumed here. A scratch run with those gates as the loads gave a pulse of 38.4 ps on `up` and 43.6 ps on `dn` at typical (-5.3 ps of net error at zero offset, -6.8 ps at slow), 5.8 ps of skew at slow and edges of up to 25 ps. Either the switches shrink or the output inverters grow, and the `pfdcp` bench will show which.
- Mismatch was not run. The `pfdcp` bench carries the seeds.
