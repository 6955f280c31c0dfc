# Duty-cycle corrector and duty detector

The corrector (`dcc_trim`) sits between the CML-to-CMOS buffer and `clk_out`. Its input passes an inverter and a NOR gate (`buffered`), then a trim stage whose output node `skewed` drives the output inverter. The trim stage is a base inverter of 9 fins on each side with five binary legs per side. Bit k turns on an nmos pull-down leg of 2^k fins when it is 1 and a pmos pull-up leg of 2^k fins when it is 0, so every code step adds one unit of pull-down and removes one unit of pull-up. As the code rises, `skewed` falls sooner and rises later, so `out` rises earlier, falls later and its duty goes up. No inverted trim lines are needed, because the pmos switches take the same lines as the nmos switches.

The range comes from the edge rate at `skewed`, which we set with a long-channel load inverter (36 fins each side at 200 nm) instead of a capacitor. Its gate capacitance follows the transistors over the corners, while an explicit capacitor would add the passive spread in the same direction as the device spread (see Trim range that spread over the corners). The base inverter is large enough that the step at the ends of the code range is only about twice the step at mid-code. The output inverter (17 nmos and 16 pmos fins) drives 20 fF to within 6 % of the rails at 4.5 GHz at the slow corner, and its ratio puts code 16 within 0.12 % of the input duty.

With `pd` = 1 the NOR holds `buffered` low, `skewed` goes high and `out` is parked low. Only the input inverter still follows `in`.

The detector (`duty_detector`) is two identical NOR gates in a chain. `inverse` is NOR(`in`, `pd`) and `direct` is NOR(`inverse`, `pd`). Each drives 40 kOhm into 500 fF (20 ns at typical, 14.5 to 26.5 ns over the passive spread), so `detp` - `detn` is about vdd (2D - 1), or 14 to 15 mV per percent of duty. Because both filters see the same gate, the drop across the gate's on-resistance is the same on both sides at 50 % and does not move the zero. The pmos of each NOR has 8 fins against 4 for the nmos, a ratio chosen to put the zero at 50 % (see Detector zero read from partial clock periods). With `pd` = 1 both gates are held low and the detector stops toggling.

## Ports

| Cell | Port | Direction | Function |
|---|---|---|---|
| dcc_trim | in | in | rail-to-rail clock from the CML-to-CMOS buffer |
| dcc_trim | trim0 .. trim4 | in | pull trim, binary, higher code gives higher duty, 16 is neutral |
| dcc_trim | pd | in | 1 parks `out` low |
| dcc_trim | out | out | `clk_out`, 20 fF plus the detector |
| duty_detector | in | in | `clk_out` |
| duty_detector | pd | in | 1 stops both gates |
| duty_detector | detp, detn | out | RC averages of the clock and its complement, to comparator 2 (`inp`, `inn`) |

Both cells end with `vdd vss`. `dcc_trim` has 32 FinFETs: 2 in the input inverter, 4 in the NOR, 2 in the base inverter, 20 in the legs, 2 in the load inverter and 2 in the driver. `duty_detector` has 8 FinFETs, 2 resistors and 2 capacitors.

## Results

The `duty` bench drives `in` from a 3.5 GHz pulse with 15 ps edges through a kit buffer, every trim line and `pd` from a source through its own kit buffer, and loads `out` with 20 fF and the detector. The detector outputs carry a copy of the input pairs of comparator 2 and its 10 fF on the minus input. The figures below are transistor-level schematic simulations from `signoff sim signoff/giga_retain.toml duty --corner NAME`.

| Figure | typical | slow | fast |
|---|---|---|---|
| duty at the dcc input for a 45, 50, 55 % source (%) | 45.31, 50.31, 55.31 | 45.69, 50.69, 55.69 | 45.19, 50.19, 55.19 |
| output duty, 45 % source, trim 0, 16, 31 (%) | 37.24, 45.36, 53.03 | 35.50, 45.57, 55.49 | 37.86, 45.25, 51.98 |
| output duty, 50 % source, trim 0, 16, 31 (%) | 42.28, 50.37, 58.08 | 40.69, 50.60, 60.69 | 42.88, 50.25, 57.00 |
| output duty, 55 % source, trim 0, 16, 31 (%) | 47.30, 55.37, 63.17 | 45.79, 55.64, 66.00 | 47.89, 55.25, 62.05 |
| trim_step_pct, average | 0.510 | 0.647 | 0.456 |
| trim_step_min_pct, trim_step_max_pct (all 31 steps) | 0.363, 0.744 | 0.452, 1.006 | 0.327, 0.692 |
| trim_down_pct, trim_up_pct (from code 16) | 8.07, 7.67 | 9.85, 9.93 | 7.35, 6.74 |
| neutral_error_pct (code 16 against input) | 0.055 | -0.12 | 0.06 |
| detector_mv_per_pct | 14.62 | 14.02 | 15.24 |
| detector_zero_pct | 50.05 | 50.48 | 49.87 |
| detector_settle_ns (1 % of a trim 0 to 31 step) | 98.1 | 132.9 | 70.1 |
| power_uw (corrector, detector, 20 fF, 3.5 GHz) | 117 | 97 | 149 |
| parked_out_mv | 0.05 | 0.06 | 0.05 |
| cpu_s | 174 | 233 | 146 |

Every step of the full sweep is positive, so the trim is monotonic at all three corners. The steps form a bathtub, largest at the two ends of the code range and smallest near mid-code. Each carry (7 to 8, 15 to 16, 23 to 24) is 0.1 to 0.18 % larger than its neighbours, because a wide leg drives a little more than the narrow legs it replaces. A scratch run of a 4 GHz clock at typical gave 122 uW for the corrector alone, well inside its 2 mW share.

The detector's steady values come from short runs whose initial `detp` and `detn` are corrected until the mean of each capacitor voltage equals the mean of its gate within 0.1 mV, because five time constants from rest would cost about 100 ns a point. The settling run starts from the code 0 steady state and steps all five lines at once.

## Other scratch runs

These used the same netlists in decks outside the bench, with ideal supplies and the kit buffer on every line.

| Case | 45 % source, trim 0 / 16 / 31 | 55 % source, trim 0 / 16 / 31 | detector zero |
|---|---|---|---|
| ss, 0.665 V, -20 C, passives +15 % | 36.77 / 45.34 / 53.42 | 46.85 / 55.35 / 63.59 | 50.10 % |
| ff, 0.665 V, 110 C, passives -15 % | 36.63 / 45.42 / 53.83 | 46.77 / 55.44 / 64.07 | 50.12 % |
| fast corner at 3.0 GHz | 38.90 / 45.21 / 50.97 | 48.91 / 55.21 / 60.99 | not run |
| slow corner at 4.5 GHz | 31.27 / 45.50 / 59.25 | 42.68 / 56.03 / 71.28 | not run |
| fast corner at 2.6 GHz | 39.72 / 45.18 / 50.17 | 49.73 / 55.18 / 60.18 | not run |

## Trim search over mismatch

The `dcc` bench runs the whole corrector chain on eight mismatch seeds at each corner: the CML-to-CMOS buffer with its div2 load copy, `dcc_trim`, 20 fF on `clk_out`, the detector, and comparator 2 with q2 into a kit buffer. Each seed draws its own threshold offsets on every FinFET of that chain, kit buffers included, and every run of a seed uses the same draws (checked by printing the drawn offsets of four devices in two decks of one seed). The clock runs at the frequency of the corner's loop run, 3.5 GHz at typical, 4.0 GHz at slow and 3.0 GHz at fast. Comparator 2 takes 10 uA from an ideal source, so the bias block's own mismatch is not drawn.

### Stimulus

The buffer's inputs come from a differential source shaped like the ring. The bench first runs the `vco` cell in the loop's band for the corner, with its buffer and that buffer's loads, from ideal bias currents and an ideal `idac`. It rescales `idac` until the ring is within 2 % of the corner's frequency, then records both ring outputs and the current into each buffer input. The open-circuit waveform is the node voltage plus the drop of that current across a source resistance equal to a stage's load at full current (vdd/2 over the tail current), so the nominal buffer sees the measured node. Nine harmonics of that waveform drive each input through the resistance at exactly the corner's frequency.

| Figure | typical | slow | fast |
|---|---|---|---|
| ring frequency in the waveform run (GHz) | 3.542 | 3.972 | 3.001 |
| `idac` (uA), band | 45.0, 3 | 45.0, 4 | 56.8, 2 |
| ring low and high level (mV) | 9.9, 241.0 | 24.6, 186.0 | 11.9, 316.1 |
| ring common mode (mV) | 120.2 | 103.9 | 160.3 |
| ring 10 to 90 % rise and fall (ps) | 97.6, 63.9 | 88.1, 66.0 | 107.5, 83.0 |
| source resistance (Ohm) | 1944 | 1630 | 2221 |
| largest miss of the nine harmonics (mV) | 1.28 | 0.23 | 3.54 |
| largest miss of the buffer input against the ring, nominal chain (mV) | 1.08 | 0.25 | 2.18 |

### Search

Each seed runs the search that the logic runs: from code 0, for bit 4 down to bit 0, the bit is set, comparator 2 auto-zeroes and decides on a falling reference edge, and the bit is cleared again when q2 = 1. In place of the wait of one detector settling time, each step is a run of 2.8 to 3 ns whose detector capacitors start at their settled levels for the tested code. The reference is low (auto-zero) from the operating point and rises 2 ns before the decision, which comes at the end of two clock periods from 1.6 ns (2.10, 2.17 and 2.27 ns at slow, typical and fast). q2 is read 0.35 ns after the falling edge, and the run goes on until comparator 2's gate reset after the decision has ended.

The settled level of each capacitor is the mean of its gate over the two periods plus its resistance times the charge that comparator 2 moved into it over the run's whole reference cycle, divided by 4 ns. A step counts when its start was within 0.5 mV of the settled difference and 2 mV of the settled common mode, or when the difference started on the far side of its settled value from the decision, since comparator 2 is monotonic. Otherwise it runs again from the start that its own run gives. A real wait of one settling time leaves about 1 % of the step's change on the capacitors, about 0.4 mV after the 8-code step and 0.1 mV or less on the last two, and 0.5 mV is 0.04 % of duty.

The first stage of the rebuilt comparator floats during auto-zero, so each run starts its gates at the die's reset level, read from a 1 ps run of that die (see the note on comparator 2's floating first stage).

### Results

Transistor-level schematic simulations from `signoff sim signoff/giga_retain.toml dcc --corner NAME`, commit b0c683f (the rebuilt comparator), two ngspice processes at a time on a shared machine.

| Figure | typical | slow | fast |
|---|---|---|---|
| duty after trim, worst of eight seeds (`duty_pct`, %) | 49.025 (seed 7) | 48.946 (seed 8) | 49.236 (seed 7) |
| duty after trim, all seeds (%) | 49.03 to 49.94 | 48.95 to 50.62 | 49.24 to 49.88 |
| final codes | 9 to 18 | 9 to 19 | 8 to 16 |
| duty error at code 16, worst (`pretrim_error_pct`, %) | +2.842 | +4.142 | +2.417 |
| duty error at code 16, all seeds (%) | -0.90 to +2.84 | -1.56 to +4.14 | -0.29 to +2.42 |
| duty at code 16 without mismatch (%) | 50.545 | 50.732 | 50.727 |
| end of comparator 2's gate reset after the decision, nominal (ps) | 525 | 666 | 394 |
| runs, of which rerun with gmin stepping | 48, 0 | 53, 0 | 47, 0 |
| transient points | 58,326 | 64,729 | 60,005 |
| cpu_s | 419.3 | 480.7 | 402.0 |

Every seed lands within the specification's 48 to 52 % at every corner, the closest 0.95 % inside it (seed 8 at slow). The search logs (`search.txt` in the run folder) show where the remaining error comes from.

- The detector's zero lies between 49.43 and 50.15 % at typical, 49.68 and 50.84 % at slow and 49.46 and 49.97 % at fast over the eight seeds.
- With comparator 2 on the detector the slope is 12.1 to 13.8 mV per percent of duty, about 12 % below the `duty` bench's figure, because comparator 2 moves charge between `detp` and `detn` every cycle.
- Comparator 2 switches within about 8 mV of zero difference on every seed but one. Seed 8 at slow switches between -23.3 and -16.6 mV, and a scratch run of that die with ideal sources on `detp` and `detn` at 0.33 V put its threshold between -25 and -20 mV, on the first decision and on the second. That offset, with the seed's detector zero of 50.84 %, gives the lowest duty.
- The search keeps the last code whose decision was 0, so the trimmed duty lies up to one step below comparator 2's threshold. Every seed but three at slow ends below 50 %.

With the first comparator cell (commit 8379d9a) the same bench gave 51.005, 51.259 and 48.994 % at typical, slow and fast, and comparator 2 switched between -14 and +14 mV over the seeds.

The bench's own CPU is 6.7 to 8 minutes a corner, within the plan's 10. The CPU of one run moved by up to 20 % with the load of the shared machine.

### Check against real waits

Two scratch runs repeated the search of one seed as a single transient, with a wait of about one detector settling time at each code. The trim lines switch after a rising reference edge through their own kit buffers, placed last in the deck so that the seed's draws stay the same, and the detector starts settled at code 16.

| Run | Waits | Points, CPU | Decisions at the five codes | Final code, duty | Bench |
|---|---|---|---|---|---|
| seed 8, typical, first comparator cell | 25 cycles (100 ns) | 188,726, 910 s | 0, 1, 0, 1, 0 at 16, 24, 20, 22, 21 | 21, 51.001 % | 21, 51.005 % |
| seed 8, slow, rebuilt cell | 34 cycles (136 ns) | 255,414, 2,132 s | 0, 1, 1, 1, 0 at 16, 24, 20, 18, 17 | 17, 48.952 % | 17, 48.946 % |

Both match the bench decision for decision.

## Limits and open points

- The trim shifts an edge by a fixed time, so its range in percent scales with frequency. The average step at 3.5 GHz is 0.46 to 0.65 % over the corners, above the 0.4 % aim, because the fast corner must still cover ±6 %. At the slow corner the end steps reach 1.0 %.
- At the fast corner and 2.6 GHz the upward range from code 16 is only 5.0 %, so a 45 % input just reaches 50 %. At 3.0 GHz, where the loop runs at fast, it is 5.8 %.
- Without mismatch the detector zero lies between 49.87 and 50.48 % over the corners (`duty` bench), and over the eight seeds of the `dcc` bench between 49.43 and 50.84 %.
- Comparator 2's input capacitors move charge between `detp` and `detn` every reference cycle, in proportion to their difference, so they lower the detector's slope and leave its zero in place. The load copy in the `duty` bench does not switch, so the effect is only in the `dcc` bench's figures.
- Comparator 2's own offset is the largest term after trim where it is large: about -22 mV on seed 8 at slow, or 1.8 % of duty. The comparator cell is shared with the tracking comparator.
- Comparator 2 samples the detector's ripple (4.6 mV peak to peak on the difference, nominal chain at typical, first comparator cell) at one clock phase, a quarter period after the ring's rising crossing in the `dcc` bench. In the chip that phase follows the delays of the divider and the corrector, which can move the trimmed duty by up to about 0.2 %.
- The `dcc` bench starts each step settled instead of waiting, which the two runs with real waits confirm for one seed each.
- The `duty` bench still loads the detector with a copy of the first comparator cell's input devices. The `dcc` bench carries the rebuilt cell itself.
