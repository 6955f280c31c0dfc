# Charge pump, pump buffer and loop filter

The pump follows the current-steering pump with a unity-gain buffer in the thesis "Phase-locked loop with reduced spur size using a delta-sigma modulator and a spur reduction circuit", section 3.3.2. A pmos UP source and an nmos DN sink conduct all the time. Each is steered by a differential switch pair either into `vf` or into `dump`, and `cp_buffer` holds `dump` at `vf`, so a source sees the same drain voltage whichever way it is steered. A replica of the UP and DN paths and a small servo amplifier set the DN sink so that it matches the UP source at the present `vf`. The filter is the second-order RC of the architecture.

| Cell | File | FinFETs | Passives |
|---|---|---|---|
| cp | `cells/cp.sch` | 24 | 1 R, 2 C |
| cp_buffer | `cells/cp_buffer.sch` | 14 | none |
| loop_filter | `cells/loop_filter.sch` | 0 | 1 R, 2 C |

The pump and buffer hold 38 FinFETs against a budget of about 30. The extra devices are the replica (4) and the servo (5), and we found no cheaper way to meet the 3 % matching at 0.7 V (see pump-drain-compliance.md).

## Ports

| Cell | Port | Direction | Function |
|---|---|---|---|
| cp | up, upb | in | 1 (and `upb` 0) steers the UP source into `vf`, from the PFD |
| cp | dn, dnb | in | 1 (and `dnb` 0) steers the DN sink out of `vf`, from the PFD |
| cp | icp0, icp1 | in | pump current 12.5, 25, 37.5 or 50 µA for `icp1:icp0` = 0 to 3, static |
| cp | pd | in | 1 stops the pump |
| cp | ib | in | 10 µA sourced by the bias block into the cell's own diode (0.26 V at typical) |
| cp | vf | inout | filter node |
| cp | dump | inout | steering node, driven by `cp_buffer` |
| cp_buffer | inp | in | `vf` |
| cp_buffer | out | out | `dump`, tied to the inverting input inside the cell |
| cp_buffer | pd | in | 1 turns both tails off |
| cp_buffer | ib | in | 10 µA from the bias block (0.32 V at typical) |
| loop_filter | vf | inout | 5.4 kΩ in series with 36 pF, and 0.37 pF, each to `vss` |
| all | vdd, vss | supply | |

Each of `up` and `upb` drives the gate of one 32-fin pmos lvt switch and each of `dn` and `dnb` one 16-fin nmos lvt switch (l = 20 nm). The switches are this large so that UP keeps its current at 0.55 V with 50 µA.

## Pump

- `ib` ends in a 16-fin nmos diode. Legs of 9, 9 and 18 fins pull 6.25 µA, 6.25 µA (when `icp0` = 1) and 12.5 µA (when `icp1` = 1) from a 128-fin pmos diode, so the diode carries half the pump current. The leg switches sit in the drains, so they add no source degeneration. The leg ratio is 0.5625, 10 % below the nominal 0.625, because the legs' drains sit about 0.15 V above the diode's and the UP source mostly works at more drain voltage than its diode, and together these raise the current by about that much.
- 2 kΩ between the pmos diode's drain and its gate lowers the diode's source-drain voltage by the drop across it. That puts the diode nearer the middle of the UP source's drain range, and more so at the higher currents, which need it most.
- The UP source (256 fins) and a full-size replica (256 fins) take their gate from that diode. The DN sink and its replica (256 fins each) take `sink_gate` from the servo. Each replica has its own copy of the on switches, with gates tied on.
- The servo is a 5-transistor amplifier with an slvt pmos pair. It compares the replica sink's drain with the real sink's drain and drives `sink_gate` until the two are equal. Its tail mirrors 1/16 of the pump current, and its nmos mirror runs at the same current density as the sinks, so that its output rests near the right `sink_gate` when neither input carries information. 500 fF on `sink_gate` sets the dominant pole.
- The sinks' drains stay between 0.14 and 0.42 V over the whole `vf` range at typical (0.46 V at fast), because the DN switches saturate near the top. This keeps both servo inputs inside the pmos pair's range. With `vf` above about 0.45 V the servo sees the replica node only through the switches' drain conductance, with less gain.
- 10 fF on `dump` takes up the switching kicks.

## Pump buffer

Two 5-transistor amplifiers share the output, an slvt nmos pair for the upper part of the range and an slvt pmos pair for the lower part. Each tail carries 20 µA, mirrored from `ib`. The mirror loads are slvt with 32 fins, so the output devices stay saturated within 0.15 V of either rail (see pump-buffer-offset.md).

## Power down

`pd` shorts the `ib` diode of each cell, which stops every leg, both buffer tails and the servo tail. It also lifts `sink_gate` through a 1-fin nmos (to 0.32 V at typical, against 0.20 V in operation), so that the pump restarts with DN too strong. From that side the servo found the right state in every restart we ran, while a restart with DN off can stall at high `vf` (see pump-servo-false-state.md). With `pd` = 1 the strong sink pulls `dump` to `vss`, and the off DN switch leaks into `vf` (27 nA at the slow corner). In standby `vf` is held by the hold switch, so we accept this.

## Results

The `pump` bench sweeps `vf` from 0.15 to 0.55 V in 50 mV steps with a voltage source, with bias, pump, buffer and filter as transistors and every digital input through a kit buffer. It runs the idle, UP and DN states at `icp` = 0, 1 and 3, an ac run of the buffer at 0.15, 0.35 and 0.55 V, the power-down state, and a sweep of one bias output. Mismatch is (UP - DN) over their mean. The figures come from the schematic (transistors) without mismatch, run with `signoff sim signoff/giga_retain.toml pump --corner NAME`. The last two columns used `--corner slow --at temp=-20` and `--corner fast --at temp=110 --at vdd=0.665`.

| Figure | Typical | Slow | Fast | Slow, -20 °C | Fast, 110 °C, 0.665 V |
|---|---|---|---|---|---|
| up_ua_150mv | 26.092 | 27.037 | 26.929 | 23.826 | 29.093 |
| dn_ua_150mv | 26.091 | 27.034 | 26.928 | 23.825 | 29.105 |
| up_ua_350mv | 25.192 | 26.078 | 25.976 | 23.195 | 27.756 |
| dn_ua_350mv | 25.192 | 26.079 | 25.976 | 23.195 | 27.758 |
| up_ua_550mv | 23.148 | 23.203 | 23.726 | 21.140 | 24.648 |
| dn_ua_550mv | 23.157 | 23.294 | 23.728 | 21.151 | 24.722 |
| mismatch_pct (icp 1, worst) | -0.040 | -0.394 | -0.008 | -0.052 | -0.297 |
| mismatch_pct_icp0 | -0.044 | -0.349 | -0.013 | -0.040 | -0.339 |
| mismatch_pct_icp3 | -0.043 | -0.736 | 0.006 | -0.080 | -0.451 |
| current_error_pct (icp 1, worst of UP and DN) | -7.41 | 8.15 | 7.72 | -15.44 | 16.42 |
| current_error_pct_icp0 | 8.76 | 13.64 | 12.13 | -13.66 | 23.07 |
| current_error_pct_icp3 | -8.57 | -10.62 | -5.80 | -16.69 | 12.73 |
| dump_error_mv (idle, worst) | 2.98 | -5.41 | 2.40 | -4.57 | -4.77 |
| buffer_bw_mhz (worst of three `vf`) | 811 | 477 | 1048 | 632 | 765 |
| vf_leak_na (idle, worst) | -1.14 | -0.86 | -1.16 | -1.13 | -0.97 |
| pump_off_na (`pd` = 1, worst) | -3.0 | -26.8 | -1.5 | -1.2 | -60.0 |
| pump_uw (icp 1, 0.35 V) | 44.6 | 43.7 | 48.2 | 39.2 | 46.4 |
| buffer_uw | 31.5 | 28.8 | 35.1 | 25.4 | 32.6 |

At typical the pump meets its targets: UP and DN within 10 % of nominal at every setting and matched within 0.05 %. At the other corners it pumps over the whole range and stays matched within 0.8 %, while the current moves by -17 to +23 % of nominal. The bench takes 14 to 19 s a corner.

The operating point needs a 1 GΩ shunt on every node (see pump-operating-point.md). The bench adds the shunt currents of the forced nodes back into the figures, but the leakage figures still carry about 1 nA of shunt current from inner nodes.

## Transient checks

Scratch transients (not part of the bench) drove the pump, buffer, filter and bias through kit buffers with 20 ps edges at 250 MHz, with steps of at most 1 ps (5 ps for the releases from power-down). `vf` was set by 10 MΩ to a source (100 kΩ for the releases). They used a copy of the kit buffer whose sub-ohm resistors were raised to 1 Ω, because the original made the run crawl.

- With UP and DN pulses of 50 ps each, the net charge into `vf` was 0.015 fC a cycle at typical with `icp` = 1 (1.2 % of one pulse's charge) and -0.014 fC at slow with `icp` = 3, and `sink_gate` moved by less than 0.2 mV.
- With UP 150 ps and DN 50 ps, the charge was within 2 % of the current times 100 ps at typical (`icp` = 1) and at fast (`icp` = 3).
- Released from `pd`, the servo settled within 40 ns at every corner with `vf` at 0.15 and 0.55 V (the final cells at typical and 0.15 V, slow and 0.55 V, and fast and 0.55 V, and an earlier version with 20 fF on `dump` at the other three).

## Mismatch

The random mismatch of UP against DN comes almost all from the source against its replica and the sink against its replica. A scratch Monte Carlo at typical with `icp` = 1 and `delvtrand` of 20 mV/√nfin on every device gave a sigma of 7.4 % over 19 seeds (11 of 30 seeds failed to find an operating point, see pump-operating-point.md). At a 50 ps reset pulse that is 3.7 ps of static phase error, against 5 ps in the budget. The first sizing gave 14 % (see pump-mismatch.md).
