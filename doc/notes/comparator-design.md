# Auto-zeroed comparator

The comparator compares the filter voltage `vf` on `inp` with the DAC's compare voltage `vdac` on `inn` once per reference cycle. It is a rail-to-rail pre-amplifier with output offset storage, followed by a StrongARM latch that decides on the falling edge of `clk` and an SR latch that holds `q` until the next decision. The phases for auto-zero and amplify are made inside the cell from `clk` and `az_en`. The cell is `cells/comparator.sch` and holds 59 FinFETs, 4 resistors and 7 capacitors.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp | in | `vf`, the sampled input |
| inn | in | `vdac`, the reference input |
| clk | in | reference clock, 250 MHz, from a kit buffer |
| az_en | in | 1 auto-zeroes in every low phase of `clk` |
| pd | in | 1 turns the cell off and holds `q` |
| ib | in | 10 µA sourced by the bias block into the cell's own diode (0.37 V at typical) |
| q | out | 1 when `inp` is above `inn`, changes only after a falling edge of `clk` |
| vdd, vss | supply | |

## Operation

- The pre-amplifier has an slvt nmos pair with 24 kΩ loads to `vdd` and an slvt pmos pair with 27 kΩ loads to `vss`, each with a 20 µA tail mirrored from `ib`. The nmos pair works from about 0.3 V up to 0.55 V and the pmos pair from 0.15 V up to about 0.42 V.
- Each pair output drives its own 10 fF storage capacitor, and the two capacitors on each side meet at the latch input. The latch therefore sees the average of the two pairs, and one pair alone is enough at either end of the range.
- In the auto-zero phase Φ1 (`clk` low and `az_en` = 1) the plus gate of both pairs is switched from `inp` to `inn`, and the latch-side plates are held at `vdd`. The capacitors then store the pre-amplifier's output offset.
- In the amplify phase Φ2 (`clk` high) the plus gate follows `inp`, the latch-side plates float, and the latch input carries the amplified difference with the offset removed. The gain from the input to the latch input is 2.0 to 4.4 at 0.18 to 0.42 V over the three corners.
- The latch fires when `clkb` (NOR of `clk` and `pd`) rises, 7 ps after the falling edge of `clk` at typical, and resolves in 25 to 50 ps. Each latch output drives one inverter, and the inverters set and reset a NOR latch that drives `q`.
- With `az_en` = 0 there is no Φ1. Φ2 stays on and the stored offset is kept on the capacitors.
- With `pd` = 1 the bias diode is shorted, both tails turn off, the latch stays in precharge and `q` keeps its last value.

Two 10 fF capacitors hold the plus gate and `inn` against the latch's kick, so that both inputs move by the same amount when the latch fires. The charge that `inp` gives up each cycle is therefore mostly 10 fF times `vf - vdac`, which is small in lock.

## Phases

`request_b` is the NAND of `az_en` and `clkb`. Its pull-down is weak (two 60 nm devices in series with 3 fF), so Φ2 stays on well past the decision, while its pull-up is fast. The latch-side clear switches take `request_b` itself, so at the end of auto-zero they open before the Φ1 input switch does. A cross-coupled NOR and NAND make Φ1 and Φ2 from `request_b` with a gap between them.

| Event at typical, from the 50 % point of `clk` | Time |
|---|---|
| Φ1 off after the rising edge | 46 ps |
| Φ2 on after the rising edge | 76 ps |
| latch fires after the falling edge | 7 ps |
| latch resolved (0.25 mV input) | 33 ps |
| Φ2 off after the falling edge | 141 ps |
| Φ1 on after the falling edge | 171 ps |

## Results

The `cmp` bench drives `clk`, `az_en` and `pd` through kit buffers, feeds `inp` through 1 kΩ and 0.37 pF and `inn` through 10 kΩ, and loads `q` with a kit buffer. At each common mode of 0.18, 0.30 and 0.42 V it takes nine decisions (-10, +0.25, -0.25, +1, -1, +10, -10, +0.25, -0.25 mV). The first follows a 120 mV step and is not counted. Four more decisions of ±0.25 mV follow with `az_en` = 0, then three cycles with `pd` = 1. The figures come from the schematic (transistors) without mismatch, run with `signoff sim signoff/giga_retain.toml cmp --corner NAME`.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| errors (24 decisions) | 0 | 0 | 0 |
| hold_errors (4 decisions, `az_en` = 0) | 0 | 0 | 0 |
| delay_ps, `clk` falling to `q` | 68.1 | 94.0 | 51.6 |
| kick_fc, peak-to-peak into `inp` in one cycle | 0.131 | 0.141 | 0.122 |
| gain_min, input to latch input | 2.90 | 1.99 | 3.23 |
| gap_ps, least Φ1 to Φ2 gap | 29.8 | 41.3 | 20.4 |
| power_uw | 28.8 | 26.4 | 31.8 |
| pd_power_uw | 0.021 | 0.086 | 0.016 |
| cpu_s (70,883 points) | 90.8 | 93.8 | 97.9 |

The worst kick comes from the 10 mV steps. In the ±0.25 mV cycles it is 0.02 to 0.03 fC. The delay leaves more than 1.9 ns before the counter registers `q` at the next rising edge.

## Checks outside sign-off

- The same bench script ran under hand-written headers at two crossings. Slow and cold (ss, -20 °C, 0.665 V, passives ×1.15) gave 0 errors, 83.3 ps and a gain of 2.94. Fast and hot at low supply (ff, 110 °C, 0.665 V, passives ×0.85) gave 0 errors, 66.5 ps and a gain of 2.42.
- A scratch deck with the same pattern at 0.15 and 0.55 V gave 0 errors at the slow and fast corners. At 0.55 V on the slow corner the gain falls to 1.2, because the pmos pair is off and the nmos pair has 90 mV across it.
- The first decision after a 400 mV common-mode step at the slow corner came out wrong, because one auto-zero phase does not settle such a step. The loop never moves `vf` that far in one cycle.
- Mismatch is not in the `cmp` bench. Four scratch seeds put the offset after auto-zero between -12 and +2 mV ("Comparator offset after auto-zero over mismatch"), far above the stretch row's 1 LSB.

## Simulation

The deck caps the step at 2 ps and needs no solver option with the kit's transistor view of the buffer. A loop deck that contains the comparator needs a step cap of 2 ps around the falling edge of `ref` ("Comparator decisions need a step cap of 2 ps").
