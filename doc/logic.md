# Logic and its co-simulation

The first-cut logic holds the tracking counter and a short start sequence. `giga_retain_logic` counts `start` rising edges of the reference after reset, enables the PFD on the next falling edge and lets `tracking_counter` follow the comparator from the second rising edge after that. The counter steps the 10-bit code by 1 << gear, saturates at 0 and 1023, and registers the row, column and binary lines of the DAC from the next code, so every line switches on the same edge as the code. Band, trim, pump current and divider select follow the presets. Band search, duty trim, standby and lock detection are not built yet.

The reference port is called `ref_clk` in the RTL because `ref` is a SystemVerilog keyword.

## Sequence

| Phase | Code | pfd_en | div_rst | Other outputs |
|---|---|---|---|---|
| rst_n = 0 | 512, lines decoded from it | 0 | 1 | pd 0, hold 0, az_en 1 |
| release to start count | preset, loaded on every rising edge | 0 | 0 | as in reset |
| pfd_en raised | preset | 1 from the falling edge after `start` rising edges | 0 | |
| first rising edge after pfd_en | preset | 1 | 0 | gear holds its preset |
| second rising edge onward | ±(1 << gear), saturating | 1 | 0 | gear steps down every 32 cycles |

The code flops reset to 512 and not to the preset, because a preset-valued asynchronous reset would need set-and-reset flops and recovery checks on the preset paths. The preset reaches the DAC on the first rising edge after release, at least one cycle before the pump is enabled. With track = 0 the PFD stays disabled and the code keeps the preset.

div_rst is the inverse of rst_n without retiming, because the loop bench times the divider release itself. An nsel of 3 selects N = 16, since the divider has no fourth ratio.

## Co-simulation

`cosim_wrapper` is the top for Icarus (`make cosim` builds `build/cosim/logic.vvp`). It reads the presets from plusargs and has one input vector and two output vectors.

| Plusarg | Default | Meaning |
|---|---|---|
| +band= | 3 | oscillator band |
| +code= | 512 | DAC code |
| +trim= | 16 | duty trim |
| +icp= | 1 | pump current (25 µA) |
| +nsel= | 1 | 0, 1, 2 for N = 12, 14, 16 |
| +gear= | 0 | start gear, 5 for 32 LSB, 0 for plain 1-LSB tracking |
| +track= | 1 | 0 keeps the PFD disabled |
| +start= | 4 | rising reference edges from release to the PFD enable |

A deck defines the model `giga_logic` and includes `spice/logic.spice`:

```
.model giga_logic d_cosim simulation="ivlng" delay=1p
+ sim_args=["/absolute/path/build/cosim/logic.vvp" "+code=600" "+gear=5"]
```

The first element of `sim_args` is the compiled image and the rest reach `$value$plusargs` unchanged, which we verified with a probe module. The path must be absolute because ngspice runs in the bench's own folder. d_cosim's delay defaults to 1 ns and must be set.

| Vector | Bits |
|---|---|
| din[3:0] | q2, q1, rst_n, ref |
| dout0[16:0] | lsb[4:0], col[7:0], row[3:0] |
| dout1[16:0] | div_rst, az_en, hold, pfd_en, pd, sel[1:0], icp[1:0], trim[4:0], band[2:0] |

d_cosim hands vector element 0 to the most significant bit of the first port, so the instance in `spice/logic.spice` lists its nodes from din[3] and from dout0[16] downward. Every port of the wrapper must stay within 32 bits (see the note on the port width).

`spice/logic.spice` passes each of the four inputs through a kit BUFx2 and an adc_bridge at vdd/2, and each of the 34 outputs through a dac_bridge (10 ps edges) and a kit BUFx2, so the analog blocks see only kit buffers. The bridges and d_cosim are set to 1 ps delays.

## Results

The figures come from a scratch deck run outside the benches. The kit buffers are transistors from the kit's extracted BUFx2 netlist, and the deck carries `.option klu rshunt=1e9` (see the note on the kit buffer). The stimulus was:

- a 250 MHz reference with 20 ps edges through 200 Ω, and rst_n released at 2 ns
- the plusargs +code=600 +gear=0 +start=4
- q1 = 1 until 59 ns and 0 after
- 1 fF on each DAC line and on pfd_en

The typical run lasts 100 ns and the slow and fast runs 40 ns, all with a 10 ps maximum step.

| Check (typical) | Result |
|---|---|
| code in reset | 512 |
| preset loaded | 600 on the first rising edge after release (5 ns) |
| pfd_en | rises 51 ps after the falling reference edge at 19 ns, after 4 rising edges |
| first count | 601 on the second rising edge after pfd_en (25 ns) |
| q1 = 1, 9 edges | 600 to 609 |
| q1 = 0, 10 edges | 609 to 599 |
| band, trim, icp, sel, pd, hold, az_en | 3, 16, 1, 1, 0, 0, 1 |
| ngspice effort | 11,582 points, 61,354 iterations, 233 s CPU |

The delays are measured at vdd/2 from the reference at the port of `logic` to the buffered outputs.

| Corner | Reference rise to DAC line | Reference fall to pfd_en | rst_n rise to div_rst fall |
|---|---|---|---|
| typical (TT, 0.7 V, 25 °C), 44 transitions | 42.1 to 44.2 ps | 51 ps | 42 ps |
| slow (SS, 0.665 V, 110 °C), 11 transitions | 56.1 to 59.3 ps | 57 ps | 53 ps |
| fast (FF, 0.735 V, -20 °C), 11 transitions | 38.0 to 39.4 ps | 39 ps | 35 ps |

The slow and fast runs gave the same sequence and counts as the typical run over their 40 ns. The DAC lines of one edge switch within 3.2 ps of each other at every corner.

## Tests

`tclsh tests/logic/run.tcl` compiles the RTL with `tests/logic/logic_tb.sv` in Icarus and exits non-zero on any failure. The testbench checks the reset values and unknown outputs, the start count and the falling-edge enable, the first count on the second rising edge, ten cycles of q = 1 raising the code by exactly 10, saturation at both rails, the gear sequence 32, 16, 8, 4, 2, 1 over 32 cycles each, and the decoder against its definition at every code. It prints `failures` and `unknown_outputs`, both 0 at present.

## Sequencer rules for the modules still to come

Band search, lock detection, duty trim and standby control are not built yet. Two rules bind them, because the plan left both cases open and each one loses lock.

- A code at a rail steps the band whatever the lock flag says. The new band's code of equal frequency is loaded, `hold` stays closed and the counter frozen until `vf` has settled to that code's `vdac`, and then the geared acquisition runs. Bands overlap by only about 10 %, so a warming die can push a locked code to 1023, and stepping the band with the code left at the rail moves the output by about half a band, far beyond what a 1-LSB tracker can follow.
- At cold start C1 sits at 0 V. After band search the starting code is loaded and `hold` is closed, with the pump off and the counter frozen, until `vf` has settled. Only then do the gears start. Raising C1 to 0.3 V takes about 200 reference cycles of pump current, longer than the gears last, so without this the tracker falls behind and the loop diverges with no lock ever seen. The logic bench starts its cold-start case with `vf` at 0 V.
