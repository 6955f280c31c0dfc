# DAC: segmented current-steering array

The DAC turns the tracking code into two currents. The five low bits drive binary cells of 1 to 16 LSB, and the five high bits drive 31 unary cells of 32 LSB in a 4 × 8 array. Every cell steers a constant current either into the summing node `sum` or into vdd, so no source ever turns off. A fixed pedestal of 768 LSB (30 µA) also flows into `sum`. One pmos diode carries the total, and two copies of it leave the block:

- the compare copy (half the diode) into a 12 kΩ resistor to vss, which gives `vdac`;
- the ring copy (62 fins against the diode's 64) sourced out of `idac` into the oscillator's nmos diode.

Both rise with the code. `hold_switch` ties `vdac` to `vf` in standby. The DAC has no power-down, because it holds `vf` in standby, and the bias block keeps its `ib_dac` output on under `sleep`.

## Array and decoding

`spice/dac.spice` places `dac_unary` at row r, column c, with `rownext` = row[r+1] (vss for row 3), `row` = row[r], and `col` = col[c] in even rows or col[7-c] in odd rows. The cell is on when `rownext` is high, or when both `row` and `col` are high, so the array fills in snake order and position (3,0) holds no cell. The decode gate is an AOI21 followed by an inverter, and the binary cells use two inverters, so both kinds of switch pair see the same two gate delays.

## Cells

Each source is built from one unit (nmos_lvt, l = 100n, 8 fins, 3.84 MΩ of degeneration, 39 nA) under a cascode unit (nmos_rvt, l = 40n, 2 fins). The reasons are in the notes "DAC unit cells: matching at a 39 nA LSB" and "DAC settling: kicks on the shared bias lines". `dac_binary` also holds the bias diode for `ib`, the pedestal, the cascode bias and the output mirror, because the testbenches net-list only the three DAC cells.

| dac_unary port | Direction | Use |
|---|---|---|
| rownext | in | row[r+1] |
| row | in | row[r] |
| col | in | col[c] or col[7-c] |
| bias | in | source gate line, the `ib` net |
| cascode | in | cascode gate line from `dac_binary` |
| out | inout | summing node |
| vdd, vss | supply | |

| dac_binary port | Direction | Use |
|---|---|---|
| lsb0 to lsb4 | in | code bits 0 to 4 |
| ib | in | 10 µA from the bias block into the diode (0.22 to 0.25 V) |
| cascode | out | cascode gate line, 8 pF to vss |
| out | inout | summing node |
| vdac | out | compare voltage |
| idac | out | ring current, sourced |
| vdd, vss | supply | |

| hold_switch port | Direction | Use |
|---|---|---|
| hold | in | 1 closes the switch |
| vdac, vf | inout | the two sides of the transmission gate |
| vdd, vss | supply | |

| Cell | FinFETs | Resistors | Capacitors |
|---|---|---|---|
| dac_unary (31 placed) | 12 | 1 | 0 |
| dac_binary | 48 | 9 | 2 |
| hold_switch | 4 | 0 | 0 |
| dac in all | 424 | 40 | 2 |

## Results

These figures come from the `dacsweep` testbench on the schematic (transistors), run as `signoff sim signoff/giga_retain.toml dacsweep --corner CORNER` from the project root. The testbench drives every input from an ideal source through a BUFx2 kit buffer, holds `idac` at 0.3 V for the operating points, loads `vdac` with a four-fin comparator input pair of each type, and feeds `ib` from an ideal 10 µA source. DNL is taken at the 31 unary carries against the mean LSB from code 0 to 1023, without mismatch. Settling is for the 511 to 512 step, to 0.1 of the mean LSB, with `idac` driving a 16-fin nmos diode through a 1 kΩ sense resistor.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| vdac at code 0 (mV) | 196.2 | 230.0 | 170.6 |
| vdac at code 1023 (mV) | 424.3 | 474.3 | 369.5 |
| vdac LSB, mean (mV) | 0.223 | 0.239 | 0.194 |
| vdac worst carry DNL (LSB) | -0.081 | -0.246 | +0.048 |
| idac at code 0 (µA) | 30.90 | 31.78 | 31.24 |
| idac at code 1023 (µA) | 70.95 | 72.48 | 71.46 |
| idac worst carry DNL (LSB) | +0.005 | +0.011 | +0.006 |
| vdac settling (ns) | 0.393 | 0.358 | 0.318 |
| idac settling (ns) | 0.378 | 0.343 | 0.303 |
| Supply current at code 1023 (µA) | 191.1 | 192.4 | 192.6 |
| Hold switch leakage, open, 0.2 V against 0.55 V (pA) | 6.0 | 19.1 | 8.2 |
| Hold switch resistance, closed at 0.3 V (kΩ) | 10.5 | 15.7 | 6.2 |

The vdac carry DNL without mismatch is a gain slope, not a carry error. The compare copy loses output resistance as `vdac` rises toward vdd, so its LSB falls from about 0.24 mV at code 0 to 0.20 mV at code 1023 at typical, and more at the slow corner, where the copy has only 0.19 V across it at code 1023. The ring copy sits at a fixed 0.3 V and stays linear.

## Testbench

`benches/dacsweep.tcl` steps the inputs through 75 codes in one transient (3 ns a code) and reads each code as the mean over the last 0.5 ns, with `idac` held at 0.3 V. The code step is a second transient that starts at code 0, moves to 511 and steps to 512 at 6 ns. The hold switch is measured alone with its own buffer. Both decks that contain the DAC select the KLU solver, and no deck relies on a cold operating point away from code 0, because those failed at the fast corner (see "DAC testbench: operating points that do not converge"). A corner takes under 2 minutes on one core.

## Mismatch and standby

The `dac` testbench (`benches/dac.tcl`) carries the specification's `dac_dnl` row. It draws the mismatch of every FinFET for seeds 1 to 8, walks the 31 unary carries through the same kit buffers as `dacsweep`, and prints the worst carry DNL of the `vdac` and `idac` copies over the seeds as `dnl_lsb`. The DAC takes `ib` from the bias block and drives the oscillator's replica bias from `idac`, as in the core. The seeds' figures are in "DAC unit cells: matching at a 39 nA LSB".

The same testbench then holds code 512 with `hold` closed and the loop filter on `vf`, asserts `sleep` for 5 µs and releases it. These figures come from the schematic (transistors), without mismatch, with `ib_vco` steered on the DAC's branch of the bias block, in the runs named in "DAC testbench: lost operating points at fast and a short wake window at slow":

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Largest move of `vf` from its entry value in 5 µs (LSB) | +0.30 | +0.14 | +0.65 |
| `vf` at the end of the 5 µs against entry (LSB) | +0.000 | +0.001 | -0.001 |
| Current of DAC, hold switch, filter, bias and replica bias in standby (µA) | 195.2 | 205.5 | 197.4 |
| The same circuit awake (µA) | 359.7 | 362.2 | 367.4 |

The standby current includes the 10 µA that the bias block's ring output now steers to vss.

The largest move is a short bump at entry, when the replica bias pulls `idac` down and the ring copy's drain kicks the output mirror. It decays into C1 within tens of nanoseconds. In standby the DAC still sources about 52 µA into the replica's shorted `idac` input, which is a third of the standby current above. The bias block's side of the entry and exit is in "Bias block: sleeping outputs disturbed the DAC's current".

## Open points

- The 2 pF on `ib` and the 8 pF on the cascode line are ideal capacitors. Their area and the DAC's start-up time (tens of ns for these lines) have not been checked in a drawn view.
- The ring copy draws its full current in standby because the replica bias shorts `idac`. Releasing `idac` there instead would save about 36 µW and most of the bump on `vf` at entry.
