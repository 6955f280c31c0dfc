# Charge pump, pump buffer and loop filter

The pump follows the current-steering pump with a unity-gain buffer in the thesis "Phase-locked loop with reduced spur size using a delta-sigma modulator and a spur reduction circuit", section 3.3.2. A pmos UP source and an nmos DN sink conduct all the time. Each is steered by a differential switch pair either into `vf` or into a steering node (`steer`), and `cp_buffer` holds `dump` at `vf`, with 30 kΩ between `dump` and `steer`. A servo amplifier compares `steer` with `dump` and sets the DN sink until no current flows through that resistor, so DN matches UP at the present `vf`. The filter is the second-order RC of the architecture.

| Cell | File | FinFETs | Passives |
|---|---|---|---|
| cp | `cells/cp.sch` | 31 | 2 R, 1 C |
| cp_buffer | `cells/cp_buffer.sch` | 14 | none |
| loop_filter | `cells/loop_filter.sch` | 0 | 1 R, 2 C |

The pump and buffer hold 45 FinFETs against a budget of about 30. The servo takes 16 of them, and it is what holds UP and DN matched over mismatch seeds (see the note "Pump matched DN to a replica, not to UP").

## Ports

| Cell | Port | Direction | Function |
|---|---|---|---|
| cp | up, upb | in | 1 (and `upb` 0) steers the UP source into `vf`, from the PFD |
| cp | dn, dnb | in | 1 (and `dnb` 0) steers the DN sink out of `vf`, from the PFD |
| cp | icp0, icp1 | in | pump current 12.5, 25, 37.5 or 50 µA for `icp1:icp0` = 0 to 3, static |
| cp | pd | in | 1 stops the pump |
| cp | ib | in | 10 µA sourced by the bias block into the cell's own diode (0.26 V at typical) |
| cp | vf | inout | filter node |
| cp | dump | inout | held at `vf` by `cp_buffer`, and reaches the steering node through 30 kΩ |
| cp_buffer | inp | in | `vf` |
| cp_buffer | out | out | `dump`, tied to the inverting input inside the cell |
| cp_buffer | pd | in | 1 turns both tails off |
| cp_buffer | ib | in | 10 µA from the bias block (0.32 V at typical) |
| loop_filter | vf | inout | 5.4 kΩ in series with 36 pF, and 0.37 pF, each to `vss` |
| all | vdd, vss | supply | |

Each of `up` and `upb` drives the gate of one 32-fin pmos lvt switch and each of `dn` and `dnb` one 16-fin nmos lvt switch (l = 20 nm). The switches are this large so that UP keeps its current at 0.55 V with 50 µA.

## Pump

- `ib` ends in a 16-fin nmos diode. Legs of 9, 9 and 18 fins pull 6.25 µA, 6.25 µA (when `icp0` = 1) and 12.5 µA (when `icp1` = 1) from a 32-fin pmos diode, so the diode carries half the pump current at the UP source's current density. The leg switches sit in the drains, so they add no source degeneration. The leg ratio is 0.5625, 10 % below the nominal 0.625, because the legs' drains sit about 0.15 V above the diode's and the UP source works at more drain voltage than its diode.
- 2 kΩ between the pmos diode's drain and its gate lowers the diode's source-drain voltage and puts it nearer the middle of the UP source's drain range.
- The UP source and the DN sink have 64 fins each. Their matching is left to the servo, so they are sized for drain capacitance and compliance.
- Between pulses both branches steer into `steer`. A difference between the UP and DN currents flows through the 30 kΩ to `dump`, which the buffer holds at `vf`, so `steer - dump` moves by 3.75 mV for each percent of difference at 12.5 µA.
- The servo is a folded amplifier with both input pairs, so it works over the whole `vf` range. The lvt pmos pair (128 fins) keeps drain room down to `vf` = 0.15 V and the slvt nmos pair (128 fins) works from 0.28 V. Each tail carries 3.6 µA from a 6-fin leg off the `ib` diode. The mirrors that fold the pair currents onto `sink_gate` are rvt with 256 fins, so they stay saturated at 110 °C and add little offset. 800 fF on `sink_gate` sets the dominant pole.
- The servo's reference input is `dump`, not `vf`. `steer - dump` is the resistor's drop alone, so the buffer's offset does not enter the match, and below the buffer's range the servo still sees only the current difference (see the note "Whole deck had no operating point with the steering-node servo").
- The servo nulls the mean current into `steer`. In lock the loop nulls the mean current into `vf`, and together they hold UP and DN equal whatever the pulse widths.

## Pump buffer

Two 5-transistor amplifiers share the output, an slvt nmos pair for the upper part of the range and an slvt pmos pair for the lower part. Each tail carries 20 µA, mirrored from `ib`. The input pairs have 32 fins and the mirror loads are slvt with 64 fins, so the output devices stay saturated within 0.15 V of either rail (see the note "Pump buffer lost gain near the rails and was too slow"). `dump` carries no capacitor of its own, since the switching kicks now land on `steer` behind the 30 kΩ.

## Power down

`pd` shorts the `ib` diode of each cell, which stops every leg, both buffer tails and both servo tails. It also lifts `sink_gate` through a 1-fin nmos, so that the pump restarts with DN too strong, the side from which the servo always found its state (see the note "Pump servo stalled or settled in a false state"). With `pd` = 1 the off DN switch leaks into `vf` (27 nA at the slow corner). In standby `vf` is held by the hold switch, so we accept this.

## Results

The `pump` bench sweeps `vf` from 0.15 to 0.55 V in 50 mV steps with a voltage source, with bias, pump, buffer and filter as transistors and every digital input through a kit buffer. The idle sweep gives the servo's state at each `vf`. A pulse lasts tens of picoseconds while the servo takes tens of nanoseconds, so each UP and DN current is an operating point with `sink_gate` held at its idle level for that setting and `vf`. The bench also runs an ac run of the buffer at 0.15, 0.35 and 0.55 V, the power-down state, a sweep of one bias output and a release from `pd` at `icp` = 0 and 3 with `vf` at 0.15 and 0.55 V. Mismatch is (UP - DN) over their mean, and `servo_error_mv` is `steer - dump` in the idle state. The figures come from the schematic (transistors) without mismatch, run with `signoff sim signoff/giga_retain.toml pump --corner NAME` on this branch.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| up_ua_150mv (icp 1) | 24.923 | 25.501 | 25.605 |
| dn_ua_150mv | 24.758 | 24.730 | 25.515 |
| up_ua_350mv | 24.251 | 24.674 | 24.930 |
| dn_ua_350mv | 24.207 | 24.543 | 24.899 |
| up_ua_550mv | 22.399 | 21.334 | 23.199 |
| dn_ua_550mv | 22.386 | 21.283 | 23.196 |
| mismatch_pct (icp 1, worst) | 0.665 | 3.070 | 0.354 |
| mismatch_pct_icp0 | 0.493 | 2.014 | 0.261 |
| mismatch_pct_icp3 | 1.020 | 5.163 | 0.452 |
| current_error_pct (icp 1, worst of UP and DN) | -10.45 | -14.87 | -7.22 |
| current_error_pct_icp0 | -8.24 | -10.06 | 6.05 |
| current_error_pct_icp3 | -12.71 | -21.32 | -8.29 |
| servo_error_mv (icp 1, worst) | 1.96 | 10.97 | 0.78 |
| servo_error_mv_icp0 | 0.85 | 4.98 | 0.27 |
| servo_error_mv_icp3 | 4.21 | 22.88 | 1.51 |
| dump_error_mv (idle, worst) | 2.86 | 5.19 | 2.41 |
| buffer_bw_mhz (worst of three `vf`) | 3177 | 2859 | 3510 |
| wake_ns (worst of four releases) | 12.5 | 14.9 | 16.7 |
| vf_leak_na (idle, worst) | -1.14 | -0.85 | -1.16 |
| pump_off_na (`pd` = 1, worst) | -3.0 | -25.1 | -1.5 |
| pump_uw (icp 1, 0.35 V) | 36.18 | 35.01 | 38.82 |
| buffer_uw | 33.61 | 31.94 | 36.53 |
| cpu_s | 50.0 | 47.9 | 53.2 |

At typical and fast UP and DN match within 1.1 % at every setting. At slow the servo's error grows with the current, to 23 mV at `icp` = 3, and the mismatch to 5.2 %. The current falls 8 to 21 % below nominal at 0.55 V, where the UP source runs out of drain room. The register block uses `icp` = 0 at every mode and band but two of N = 16. Since the servo's reference pair sits on `dump`, the buffer drives two more 128-fin gates, and its bandwidth fell from 4.0 to 5.1 GHz to 2.9 to 3.5 GHz. The servo now settles from power-down within 17 ns, against 43 ns when it compared `steer` with `vf`.

The operating point needs a 1 GΩ shunt on every node (see the note "Pump operating point did not converge"). The bench adds the shunt currents of the forced nodes back into the figures, but the leakage figures still carry about 1 nA of shunt current from inner nodes.

## Mismatch

The `pfdcp` bench holds the pump with the PFD, the tracking comparator and the bias over eight mismatch seeds, and gives the pump's own share of the static phase error (see the note "Static phase error over mismatch seeds").
