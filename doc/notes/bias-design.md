# Bias block

The bias block takes the 10 µA that the SoC sources into `iref` and sources 10 µA into each of seven blocks. `iref` ends in a 16-fin nmos diode of 640 nm length (0.40 V at typical). Two copies of it each pull 10 µA through a low-voltage cascode pmos mirror, one for the DAC's and the ring's outputs and one for the five outputs that sleep in standby. Each output is a 64-fin pmos source with a 64-fin pmos cascode, both lvt at 40 nm. The cell is `cells/bias.sch` and holds 39 FinFETs, two resistors and one capacitor.

## Ports

| Port | Direction | Function |
|---|---|---|
| iref | in | 10 µA from the SoC, into the cell's diode |
| sleep | in | 1 turns every output but `ib_dac` off |
| pd | in | 1 turns every output off, the reference included |
| ib_cp, ib_buf, ib_cmp1, ib_cmp2, ib_dac, ib_vco, ib_cml | out | 10 µA each, sourced into the receiving block's nmos diode at 0.2 to 0.5 V |
| vdd, vss | supply | |

## Operation

- Each reference branch has a source and a cascode like every output. Its current flows through 10 kΩ from its mirror gate line down to its cascode gate line, and the sources take their gate from the top of the resistor and the cascodes from the bottom. Every source then works at about 0.1 V of drain voltage, the same in the reference as in the outputs.
- `ib_dac` and `ib_vco` take `mirror_gate` and `cascode_gate`, so nothing that switches in standby touches their gates, and a seed's reference offsets move the ring's band step and the DAC's code span together. The other five outputs take `sleep_mirror_gate` and `sleep_cascode_gate` from the second branch.
- With `sleep` = 1 the second copy's current is steered to vdd instead of into its branch, and a 1-fin pmos lifts `sleep_mirror_gate` to vdd. The copy stays saturated, so `iref` barely moves. The reasons are in "Bias block: sleeping outputs disturbed the DAC's current".
- `ib_vco` is turned off by steering its current, not its gates. Its cascode drain (`steer_vco`) passes through an 8-fin pmos to the output while awake and through a 4-fin pmos to vss while asleep, so the source and cascode keep their current in both states. The reasons are in "Bias block: ib_vco back on the DAC's branch".
- The nmos diode at `iref` and its two copies are long so that they run nearer strong inversion, where a threshold offset moves the current less. The diode's error is common to all seven outputs, and each copy's to its own group.
- With `pd` = 1 a 1-fin nmos pulls `iref` to `vss`, so the SoC current flows into it, and a 1-fin pmos behind an inverter lifts `mirror_gate`. `cascode_gate` follows through the resistor, because no current flows in it. `pd` also puts the sleeping group to sleep and steers `ib_vco` away, because both take their control from the NOR of `sleep` and `pd`.

## Results

The `pump` bench sweeps `ib_cmp1`, one of the sleeping outputs, from 0.2 to 0.5 V, with four outputs held at 0.35 V and two feeding the pump's and the buffer's own diodes. The figures come from the schematic (transistors), run with `signoff sim signoff/giga_retain.toml pump --corner NAME`. The last two columns used `--corner slow --at temp=-20` and `--corner fast --at temp=110 --at vdd=0.665`.

| Figure | Typical | Slow | Fast | Slow, -20 °C | Fast, 110 °C, 0.665 V |
|---|---|---|---|---|---|
| bias_error_pct (worst over 0.2 to 0.5 V) | -0.85 | -1.89 | +0.85 | -3.49 | +2.72 |
| bias_off_na (`sleep` and `pd` = 1) | -0.2 | 41.6 | -0.5 | -0.5 | 62.9 |

Every output stays within 3.5 % of 10 µA at the three corners and the two crossings. These runs predate the steering of `ib_vco` and were not repeated, because `ib_cmp1` and its branch did not change. The off figures include about 0.5 nA of the bench's node shunt, and the rest at 110 °C is leakage of the 64-fin sources.

Each copy of the `iref` diode feeds its branch through an 8-fin nmos switch, the DAC's under `pd` and the sleeping group's under `sleep`. With a 2-fin switch on the sleeping branch alone, the switch dropped 63 to 95 mV and the sleeping outputs ran 1.1 to 2.1 % below the DAC's (scratch operating points of the cell at the three corners). The two branches now have equal switches and agree within 0.07 %, and the 8-fin switches drop 14 to 30 mV.

## Mismatch

A scratch Monte Carlo at typical with `delvtrand` of 20 mV/√nfin on every device gave a sigma of 11.7 % for each output over 20 seeds, of which 8.1 % came from the nmos pair at `iref` and was shared by all outputs. The first sizing gave 25 % (see "Bias outputs spread by 25 % with mismatch"). That run predates the second branch, whose own copy now makes the sleeping outputs' common part independent of the DAC's.

A later scratch run of the present cell (operating points at typical, `delvtrand` on the bias devices alone, the replica bias on `ib_vco`, 30 seeds) gave a sigma of 10.9 % for `ib_dac` and 11.6 % for the ratio of `ib_vco` to `ib_dac`. The ratio's spread comes from the two outputs' own sources, because they share the rest of the branch.
