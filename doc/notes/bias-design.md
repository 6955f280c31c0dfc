# Bias block

The bias block takes the 10 µA that the SoC sources into `iref` and sources 10 µA into each of seven blocks. `iref` ends in a 16-fin nmos diode of 640 nm length (0.40 V at typical), whose copy pulls 10 µA through a low-voltage cascode pmos mirror. Each output is a 64-fin pmos source with a 64-fin pmos cascode, both lvt at 40 nm. The cell is `cells/bias.sch` and holds 22 FinFETs and one resistor.

## Ports

| Port | Direction | Function |
|---|---|---|
| iref | in | 10 µA from the SoC, into the cell's diode |
| pd | in | 1 turns every output off |
| ib_cp, ib_buf, ib_cmp1, ib_cmp2, ib_dac, ib_vco, ib_cml | out | 10 µA each, sourced into the receiving block's nmos diode at 0.2 to 0.5 V |
| vdd, vss | supply | |

## Operation

- The reference branch has a source and a cascode like every output. Its current flows through 10 kΩ from `mirror_gate` down to `cascode_gate`, and the sources take their gate from the top of the resistor and the cascodes from the bottom. Every source then works at about 0.1 V of drain voltage, the same in the reference as in the outputs.
- The nmos pair at `iref` is long so that it runs nearer strong inversion, where a threshold offset moves the current less. Its error is common to all seven outputs.
- With `pd` = 1 a 1-fin nmos pulls `iref` to `vss`, so the SoC current flows into it, and a 1-fin pmos behind an inverter lifts `mirror_gate`. `cascode_gate` follows through the resistor, because no current flows in it.

## Results

The `pump` bench sweeps `ib_cmp1` from 0.2 to 0.5 V, with four outputs held at 0.35 V and two feeding the pump's and the buffer's own diodes. The figures come from the schematic (transistors), run with `signoff sim signoff/giga_retain.toml pump --corner NAME`. The last two columns used `--corner slow --at temp=-20` and `--corner fast --at temp=110 --at vdd=0.665`.

| Figure | Typical | Slow | Fast | Slow, -20 °C | Fast, 110 °C, 0.665 V |
|---|---|---|---|---|---|
| bias_error_pct (worst over 0.2 to 0.5 V) | -0.48 | -1.30 | 1.13 | -3.16 | 3.35 |
| bias_off_na (`pd` = 1) | -0.2 | 41.7 | -0.5 | -0.5 | 63.0 |

Every output stays within 3.4 % of 10 µA at the three corners and the two crossings. The off figures include about 0.5 nA of the bench's node shunt, and the rest at 110 °C is leakage of the 64-fin sources.

## Mismatch

A scratch Monte Carlo at typical with `delvtrand` of 20 mV/√nfin on every device gave a sigma of 11.7 % for each output over 20 seeds, of which 8.1 % comes from the nmos pair at `iref` and is shared by all outputs. The first sizing gave 25 % (see bias-mismatch.md).
