# Auto-zeroed comparator

The comparator compares the filter voltage `vf` on `inp` with the DAC's compare voltage `vdac` on `inn` once per reference cycle. It is a chain of four resistor-loaded nmos stages with output offset storage between them, followed by a StrongARM latch that decides on the falling edge of `clk` and an SR latch that holds `q` until the next decision. The input is capacitive. `vf` and `vdac` reach the gates of the first pair through 60 fF capacitors, and only the input plate of the plus capacitor is switched, between `vdac` while the cell auto-zeroes and `vf` while it amplifies. The first pair therefore works at the same gate level at every input common mode, and the cell needs no rail-to-rail input pair. The same cell serves as comparator 2 on the duty detector. It is `cells/comparator.sch` and holds 91 FinFETs, 10 resistors and 20 capacitors.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp | in | `vf`, switched onto the plus input capacitor while the cell amplifies |
| inn | in | `vdac`, on the minus input capacitor at all times |
| clk | in | reference clock, 250 MHz, from a kit buffer |
| az_en | in | 1 auto-zeroes in every low phase of `clk` |
| pd | in | 1 turns the cell off and holds `q` |
| ib | in | 10 µA sourced by the bias block into the cell's own diode (0.37 V at typical) |
| q | out | 1 when `inp` is above `inn`, changes only after a falling edge of `clk` |
| vdd, vss | supply | |

## Operation

- A replica sets the reset level `vb` of every stage input: an slvt diode at the pairs' current density over 20 kΩ, fed with 10 µA and decoupled by 2 pF. `vb` is 0.38 V at typical, so each tail has about 0.19 V across it. The tails are 180, 30, 20 and 20 µA, mirrored from `ib`.
- In the auto-zero phase Φ1 (`clk` low and `az_en` = 1) the input plate is tied to `inn`. From 0.2 to 0.5 ns after the falling edge a pulse (`reset1`, timed by an RC of 0.6 ns) ties both first-stage gates to `vb`. Stage 1 then settles with its gates floating, while the inputs of stages 2 to 4 are held at `vb` and the latch inputs at vdd. Each coupling capacitor stores the output offset of the stage before it.
- At the rising edge the latch inputs are released first (`request_b`), the stage inputs 50 ps later (`request`), and then the plate moves from `vdac` to `vf`. The first-stage gates step by 0.9 (`vf` - `vdac`), which the chain amplifies about 790 times to the latch input at typical.
- The gate reset ends 1.5 ns before the stage-1 output is stored, so its kT/C and charge injection are held in that storage and cancel. The reset level and the tail voltage do not depend on the input common mode.
- In both input switches the pmos opens first and the nmos last. A cross-coupled NAND pair makes Φ1 and Φ2 with a gap of about 20 ps, and each nmos gate follows its pmos gate by one inverter (see Input switches pumped charge from vdac into vf).
- The latch fires when `clkb` (NOR of `clk` and `pd`) rises. Each latch output drives one inverter, and the inverters set and reset a NOR latch that drives `q`.
- With `az_en` = 0 there is no Φ1. The plate stays on `vf`, nothing is reset, and the offsets stay stored on floating nodes. We have not measured how long they hold, so the logic must keep `az_en` high in every cycle while the comparator tracks.
- With `pd` = 1 the bias diode is shorted, every tail turns off, the latch stays in precharge and `q` keeps its last value.

| Event at typical, from the 50 % point of `clk` | Time |
|---|---|
| Φ2 pmos off, Φ2 nmos off after the falling edge | 138, 150 ps |
| Φ1 pmos on, Φ1 nmos on after the falling edge | 173, 184 ps |
| gate reset after the falling edge | 205 to 500 ps |
| stage inputs released after the rising edge | 52 ps |
| Φ1 pmos off, Φ1 nmos off after the rising edge | 71, 81 ps |
| Φ2 pmos on, Φ2 nmos on after the rising edge | 103, 114 ps |

## Sizing

The old cell divided the latch's offset by a pre-amplifier gain of only 2 to 4, because its rail-to-rail input averaged an nmos and a pmos pair, and only one of them worked at each end of the range ("Comparator offset after auto-zero over mismatch"). The latch, now with 8-fin inputs and 4-fin cross-coupled pairs, still has an offset of about 35 mV on some seeds, so it needs a gain of several hundred in front of it. Four stages of about 5.7 give it, and the capacitive input lets the first stage keep its full gain at every common mode.

The noise is set by stage 1. Each cycle its output noise is sampled once onto the first storage capacitors and once more by the latch, so the input-referred noise falls only with the stage's transconductance times its settling time constant. Stage 1 therefore takes 180 µA in two 96-fin slvt devices. The input switches have 12 fins on each side, because their thermal noise on the plate adds directly to that of the pair.

## Results

The figures come from the schematic (transistors) with `signoff sim signoff/giga_retain.toml comparator --corner NAME` (eight mismatch seeds, `delvtrand` of 20 mV/√nfin on every FinFET of the cell) and `signoff sim signoff/giga_retain.toml cmp --corner NAME` (no mismatch). One LSB is the corner's DAC step, read from operating points of the DAC at codes 0 and 1023.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| one LSB (mV) | 0.223 | 0.240 | 0.196 |
| common modes: lock, code 0, code 1023 (mV) | 273, 196, 424 | 332, 232, 477 | 275, 172, 373 |
| offset_lsb, worst over 8 seeds and 3 common modes | 0.36 | 2.00 | 0.77 |
| worst at lock, code 0, code 1023 (LSB) | 0.34, 0.36, 0.36 | 1.50, 1.58, 2.00 | 0.53, 0.77, 0.53 |
| noise_lsb (chain at the decision, storage pairs) | 0.73 (0.49, 0.55) | 0.83 (0.58, 0.60) | 0.81 (0.53, 0.62) |
| noise (µV rms) | 163 | 199 | 159 |
| vf_charge_af, worst (aC per cycle, negative into `vf`) | -95 | -90 | -86 |
| sample_ff, switched capacitance on `vf` (fF) | 9.0 | 8.2 | 9.5 |
| gain to the latch input at 10 MHz | 790 | 420 | 804 |
| decision_ps, `clk` falling to `q`, worst | 66 | 85 | 48 |
| power_uw, mean over the searches | 146 | 152 | 146 |
| searches run again with wide steps, with 10 ps steps | 1, 0 | 5, 0 | 3, 6 |
| cpu_s | 292 | 366 | 349 |
| `cmp`: errors, hold_errors (24 and 4 decisions) | 0, 0 | 0, 0 | 0, 0 |
| `cmp`: delay_ps, gain_min (at 0.25 mV) | 47, 722 | 69, 78 | 36, 779 |
| `cmp`: gap_ps, power_uw, pd_power_uw (power with 10 mV steps) | 32.1, 180, 2.5 | 43.5, 168, 10.6 | 24.6, 190, 1.8 |
| `cmp`: cpu_s | 150 | 152 | 214 |

The offset is the midpoint of a bracket narrower than 0.02 LSB, at the `vdac` of the code where the loop settles (329 at typical and 373 at slow, from the loop runs in the README; the middle code at fast, where the loop has no run) and at codes 0 and 1023. The charge is what `inp` takes per cycle at the offset (a negative value flows into `vf`), and the switched capacitance is the plate's, from the small-signal current into `inp` while the cell amplifies. The noise is an estimate from `.noise` and is described below.

## What the loop sees

- The switched capacitance on `vf` fell from about 20 fF to 9 fF. The charge per cycle now comes mainly from the input switches and not from the offset, and it depends on the common mode: 2 to 11 aC at code 0, about 37 aC at the lock code and 86 to 95 aC at code 1023 (typical). At code 1023 and 25 µA that is 3.8 ps of static phase error, above the 3 ps that the plan gives the comparator.
- The delay from the falling edge of `clk` to `q` in the `cmp` testbench is 47, 69 and 36 ps at typical, slow and fast, against 68, 94 and 52 ps for the old cell. On the smallest inputs of the searches it reaches 66, 85 and 48 ps, so `q` settles more than 1.9 ns before the counter registers it.
- The cell draws about 146 µW at typical, against 29 µW before, so both comparators draw 0.29 mW against the plan's 0.4 mW.
- The offsets after auto-zero and the noise for the model's parameter file are the per-seed offsets at the lock code and `noise_uv` above.
- `az_en` must stay high in every cycle while the comparator tracks, as noted under Operation.
- Every deck with this cell and `az_en` low in its operating point needs a node shunt (the loop deck's `rshunt` of 10 GΩ serves), because the storage nodes then float.
- A common-mode step of 0.25 V on both inputs at once kicks `vb`, and the cell needs about three cycles to recover at slow (see Input-gate reset dragged the bias line vb).

## Open points

- The stretch row `comparator_offset` is met at typical and fast, and missed at slow (2.0 LSB on seed 3). The chain's gain at slow is about half that at typical, because gm/Id falls at 110 °C, and the latch's own offset of tens of millivolts is divided by less.
- The noise is 0.73 to 0.83 LSB, under one LSB but not well under it. Half of it is the first stage's noise held on its storage capacitors, which falls only with more current or a longer auto-zero.
- The `comparator` testbench takes 292 to 366 s of CPU a corner, over its 300 s budget at slow and fast, because searches with open brackets and runs that stop on their step are repeated.

## Testbenches

The `comparator` testbench runs each search in its own ngspice process. The cell's `ib` takes an ideal 10 µA, as in the other block benches, because the bias block cost 30 % of the run and its mismatch moves all tails together. `vf` comes from a testbench source through 1 kΩ with C2 (0.37 pF) on it, and `vdac` through 10 kΩ. After each decision a current into a 1 pF node moves `vf` by the next step, down when `q` = 1, and the bracket is read from the input differences at the falling edges. The first decision after the operating point only settles the cell, since the gate reset follows a falling edge. The lock search starts at zero with steps from 0.25 to 0.016 LSB, and the searches at codes 0 and 1023 start from the same seed's offset at lock with steps from 0.05 to 0.0125 LSB. A search whose bracket stays open runs again with steps from 2 LSB (0.5 LSB at the ends).

The noise estimate adds two parts, both referred to the input:

- the chain at the decision: `.noise` at the latch input with the cell amplifying (`clk` low and `az_en` low, which puts the chain in its amplify state), integrated with the weight 2 sin²(π f T/2), so that noise that changes slowly between the stored sample and the decision cancels;
- the noise held on each pair of storage capacitors: `.noise` of the voltage across them with the cell auto-zeroing, which contains the clamp's kT/C and the stage's own noise, with the same weight, each referred by the gain to the drains that charge it.

The floating nodes hold their reset levels through noiseless 100 MΩ resistors in a copy of the cell, and both latches are held in one state, because the operating points were not always found otherwise. The latch's own noise is divided by the chain's gain of several hundred and is not estimated. The `cmp` testbench takes eight counted decisions at each of 0.15, 0.30 and 0.55 V after three that are not counted, then four with `az_en` = 0 and three cycles with `pd` = 1, with the step capped at 2 ps. The gain at 0.25 mV is lowest at slow (78), where one of the common modes leaves the chain short of its small-signal gain at the decision. The crossings of the specification's ranges have not been run on this cell.
