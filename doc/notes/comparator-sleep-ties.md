# Comparator nodes left floating in sleep

With `pd` high the comparator shorts its bias input, so every tail is off and `vb` decays to a few millivolts, and it holds `clkb` low, so the StrongARM latch stays in precharge. Nothing else was turned on. The stage 2 to 4 clamps and the latch-input clear switches follow `request`, and the first-stage gate reset follows `reset1`, and all of them are off in sleep. The first-stage gates, the gates of stages 2 to 4 and the latch inputs therefore had no DC path in sleep, and no input set the SR output latch.

## What was seen

- The design review (R17) found the whole deck's operating point solved with the tracking comparator's latch balanced and its gates and latch inputs held only by the 10 GΩ shunts.
- An operating point of the cell alone with `pd` and `clk` high put `q` and `qb` both at 0.34 to 0.36 V, the SR latch's balanced point, where it drew 10.0, 12.3 and 17.7 µA at slow, typical and fast.
- In a transient, the `cmp` deck run on to 260 ns at typical, the stage 2 gates rose from 0.39 to 0.65 V once `pd` rose and the latch inputs to 0.86 V, above the supply, pushed up through the coupling capacitors as the stage outputs went to `vdd`.

## Fix

Each node now has a sleep tie of one fin:

| Devices | Node | Tied to in sleep | Device |
|---|---|---|---|
| `Nsleep_gate1_plus`, `Nsleep_gate1_minus` | `gate1_plus`, `gate1_minus` | `vb` | nmos_rvt, gate on `pd` |
| `Nsleep_gate2_*` to `Nsleep_gate4_*` | `gate2_*` to `gate4_*` | `vb` | nmos_rvt, gate on `pd` |
| `Nsleep_latch_plus`, `Nsleep_latch_minus` | `latch_plus`, `latch_minus` | `vdd` | pmos_rvt, gate on `pd_b` |
| `Nsleep_q` | `q` | `vss` | nmos_lvt, gate on `pd` |
| `Nsleep_inv_p`, `Nsleep_inv_n` | `pd_b` | | lvt inverter |

- The gates go to `vb`, where they sit when awake, so the off ties see only the signal across them and leak little. Ties to a rail would see about 0.3 V.
- The latch inputs go to `vdd`, the level the clear switches give them every cycle, so the first decision after a wake starts from the usual state.
- The ties are rvt. With lvt, their off leakage at slow (110 °C) loaded the nodes like a conductance and cost 3.1 % of the decide-phase gain to the latch input, against 1.1 % with rvt. The loss at typical and fast (1.8 and 2.1 %) is the devices' own capacitance, mostly on `gate3`, `gate4` and the latch inputs, and rvt does not change it.
- `q` is pulled low by one lvt fin, which outdrives the SR latch's stacked pull-up. A held `q` = 1 fell within 25 ps of the end of the `pd` edge at all three corners. No port changed.

## After

The operating point of the cell alone with `pd` high, `clk` high or low, now has every tied node at `vb` or at a rail and `q` at 0 V, and draws about 0.35 µA, 22 nA and 4.8 nA at slow, typical and fast. The whole deck was not run here.

`signoff sim` of the benches that hold the cell, before (the parent commit) and after, schematic:

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| `comparator.gain_latch` | 793.7 to 779.5 | 403.7 to 399.1 | 814.1 to 796.7 |
| `comparator.noise_lsb` | 0.735 to 0.734 | 0.843 to 0.841 | 0.813 to 0.813 |
| `comparator.offset_lsb` | 0.3815 to 0.3841 | 2.0048 to 1.9451 | 0.7745 to 1.0535 |
| `cmp.gain_min` | 722.45 to 712.43 | 77.95 to 77.71 | 778.80 to 761.33 |
| `cmp.delay_ps` | 46.6 to 47.4 | 68.9 to 70.0 | 36.0 to 36.6 |
| `cmp.pd_power_uw` | 2.474 to 4.767 | 10.552 to 12.462 | 1.788 to 5.466 |
| `pfdcp.static_phase_error_ps` | -5.051 to -5.028 | -7.144 to -7.114 | -4.366 to -4.349 |
| `dcc.duty_pct` | 49.028 to 49.028 | 48.945 to 48.945 | 49.234 to 49.234 |

- The gain falls by the ties' loading, by up to 2.2 %, and the noise referred to the input does not move.
- `delay_ps` grows by 0.6 to 1.1 ps from the drain of `Nsleep_q` on `q`.
- `pd_power_uw` averages the supply over the 8 ns that start 1 ns after `pd` rises. The tied gates now follow `vb` down as it decays, and the charge of the coupling capacitors comes from `vdd` through the stage loads. In the 260 ns run with the lvt ties the excess was 4.8 µW in that window and 0.2 µW from 85 to 105 ns after `pd` rose, and the operating points above show no standing current.
- The `pfdcp` comparator offsets moved by 1 to 3 µV on every seed, and the `dcc` duties by at most 0.001 %.

## Offsets and the search's start

The `comparator` bench's offset moved by up to 0.28 LSB on single searches (seed 7 at fast, low common mode, -0.7745 to -1.0535 LSB). The cause is the search's start, not the offset. When awake, the first-stage gates still have no DC path (`comparator_floating_gates` in the pending list), so the operating point that each search starts from puts them where the leakages balance, at about 0.1 V against 0.255 V for `vb` at fast. The counted decisions begin before that start has been worked off, and any device on these nodes moves the balance. On the seed 7 deck with the lvt ties, the gate1 ties alone made the shift, with or without their mismatch and with their channel shorted. Started with the gates at `vb` (a 1 mS pull to `vb` until 0.5 ns, in a scratch copy of the bench), that seed read -0.4268 LSB with the ties and -0.4122 LSB without.

A scratch copy of the bench with that start, run before and after at each corner, gave:

| Corner | `offset_lsb` before | after | Largest move of one search |
|---|---|---|---|
| typical | 0.4350 | 0.4513 | +0.017 LSB |
| slow | 4.0965 | 4.1621 | +0.066 LSB (seed 3, 1.6 %) |
| fast | 0.4359 | 0.4482 | -0.030 LSB |

Every search moved by less than two of its brackets (0.012 to 0.017 LSB each) except seed 3 at slow, whose offset follows the 1.1 % loss of gain there. The same start raises the slow corner's worst seed from about 2.0 to 4.1 LSB, so the bench as it stands understates that miss.
