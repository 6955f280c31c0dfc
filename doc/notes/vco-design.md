# Ring oscillator

The oscillator is a ring of four differential stages with one crossed connection. Each stage (`vco_stage`) is a pmos slvt pair on a pmos tail, loaded on each side by an nmos diode clamp in parallel with an nmos whose gate is `load_bias`, and by a 23 fF timing capacitor. We use the pmos pair because the ring outputs then swing up from vss, so the tail keeps about 0.3 V at 0.665 V and the pair's common source sits one Vsg above the low input. The outputs swing between vss and `vdd/2`.

`replica_bias` holds that swing whatever the tail current. A half-size copy of a stage, with its input device fully on, carries the same tail current into half-size loads. A small amplifier compares the replica level with `vdd/2` from a resistor divider and drives `load_bias`, so the full-current level of every stage sits at `vdd/2` and the frequency follows the tail current. The same cell sums the tail current. One tenth of `idac`, a 9 uA base and three binary band legs of 3, 6 and 12 uA (all mirrored from the 10 uA at `ib`) flow into a pmos diode, and each tail mirrors eight times that sum.

The taps of stage 2 are `qp` and `qn`. A powered-down copy of `cml2cmos` loads them as the real buffer loads `outp` and `outn`.

## Ports

| Cell | Ports in order |
|---|---|
| `vco` (spice/vco.spice) | idac band0 band1 band2 pd ib outp outn vdd vss |
| `vco_stage` | inp inn tail_bias load_bias outp outn vdd vss |
| `replica_bias` | idac band0 band1 band2 pd ib tail_bias load_bias vdd vss |

`idac` and `ib` are sourced into nmos diodes, which sit at 0.32 to 0.40 V for 30 to 70 uA over the corners and at 0.30 V for 10 uA. `pd` = 1 shorts both diodes, which stops every mirror, and opens the reference divider. With `pd` = 1 the ring draws 0.1 uA. After `pd` falls the ring starts within 1 ns without a kick and reaches its frequency within 4 ns, as the bias currents return (scratch run at typical, band 3, with the DAC stand-in described under crossed corners).

## Device count

| Cell | FinFETs | R and C |
|---|---|---|
| `vco_stage` (four) | 7 each | 2 each |
| `replica_bias` | 23 | 3 |
| `cml2cmos` on the quadrature taps | 14 | 5 |
| `vco` in all | 65 | 16 |

## Current plan

| Quantity | Summed current | Tail current |
|---|---|---|
| Base | 9 uA | 72 uA |
| Band step | 3 uA | 24 uA |
| `idac` share, code 0 to 1023 | 3 to 7 uA | 24 to 56 uA |
| Band 0, code 0 | 12 uA | 96 uA |
| Band 7, code 1023 | 37 uA | 296 uA |

The band step is 0.75 of the span that `idac` gives, which leaves about 20 % overlap.

## Results

All figures are from transistors (schematic) through the `vco` bench, with the real DAC and `bias` block and a kit buffer on every logic line, run as `signoff sim signoff/giga_retain.toml vco --corner CORNER`. The DAC's cold operating point does not converge at code 1023 at the fast corner, so the bench puts a 1 GOhm shunt on every node (`.option rshunt=1e9`). The shunt moves the typical frequencies by 0.11 % at most.

| Corner | f_low (GHz) | f_high (GHz) | Overlap | K (MHz/LSB) | Duty | vdac (mV) | Ring at band 7, code 1023 | CPU |
|---|---|---|---|---|---|---|---|---|
| typical | 1.661 | 6.014 | 19.7 % | 0.55 to 0.73 | 50.4 to 51.1 % | 198 to 429 | 0.956 mW | 435 s |
| slow | 1.919 | 5.229 | 17.9 % | 0.34 to 0.65 | 50.5 to 51.4 % | 234 to 481 | 0.877 mW | 392 s |
| fast | 1.706 | 6.394 | 22.2 % | 0.56 to 0.82 | 50.3 to 50.9 % | 174 to 377 | 1.045 mW | 385 s |

Every corner covers 2.6 to 4.5 GHz with at least 15 % overlap, and all 24 points oscillate at each. The ring with its replica draws under 1.1 mW even at its top frequency, against 4 mW at 4 GHz in the budget. K falls from the low bands to the high bands at slow, because the range compresses there.

## Corner factors

With the same `idac` at every corner (the stand-in described under crossed corners), the ring alone runs at these ratios to typical for the same band and code:

| Corner | Least | Greatest |
|---|---|---|
| slow | 0.867 (band 7, code 1023) | 1.140 (band 0, code 0) |
| fast | 0.948 (band 3, code 512) | 1.058 (band 7, code 1023) |

Slow compresses the range from both ends. We attribute the low end to the loads' small-signal resistance near the crossing point, which follows the threshold voltage, and the top to the tail's headroom at 0.665 V.

## Crossed corners

We ran the bench once at each crossing, outside signoff, with a behavioural stand-in for the DAC that sources 31 to 70 uA. None is part of the sign-off corners.

| Crossing | f_low (GHz) | f_high (GHz) | Overlap | Duty |
|---|---|---|---|---|
| slow, -20 C, 0.665 V, passives 1.15 | 2.088 | 5.878 | 21.5 % | 50.3 to 51.3 % |
| fast, 110 C, 0.665 V, passives 0.85 | 2.221 | 6.880 | 17.1 % | 50.7 to 51.3 % |
| slow, 110 C, 0.665 V, passives 0.85 | 2.498 | 6.603 | 17.4 % | 50.7 to 51.9 % |
| fast, -20 C, 0.735 V, passives 1.15 | 1.381 | 4.818 | 20.9 % | 50.3 to 50.8 % |

## Open items

- `make wires2x` has not been run. Each ring node carries at least 23 fF, so a second 0.15 fF of wire should move the frequency by under 1 %.
- The bench takes 385 to 435 s of CPU a corner on the shared machine, of which the DAC's 424 devices take about two thirds (the same bench with a behavioural DAC takes 90 to 130 s).
