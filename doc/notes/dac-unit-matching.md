# DAC unit cells: matching at a 39 nA LSB

## What failed

The first plan ran the unary and binary sources in strong inversion, where the current mismatch is about 2σVt/Vov. That does not fit this DAC. The code current spans 40 µA, so one LSB is 39 nA. With Vov = 0.2 V the mismatch model (20 mV/√nfin on every device) needs about nine fins per LSB to keep the carry DNL under 2 LSB, and at that overdrive even an l = 1 µm fin carries 0.5 to 1 µA. The array would draw several milliamperes against a DAC budget of 0.2 mW.

## Cause

The mismatch model is a threshold offset per device that does not scale with gate length. Only two things reduce the current error of a unit: more fins, and a smaller gm/Id. A long channel lowers the current per fin but leaves gm/Id high at our current density, so it buys nothing.

## Fix

We run the sources in weak inversion and degenerate each one with an ideal resistor that drops 0.1 V at typical. The relative current error of a fin is then σVt/(V_R + n·Ut), about 0.15 per fin at typical and 0.17 at the fast corner, against 0.6 without the resistor. Every source is built from the same unit:

| Element | Unit | Unary cell (32 LSB) | Binary cell k |
|---|---|---|---|
| Source | nmos_lvt, l = 100n, 8 fins | 256 fins | 8·2^k fins |
| Degeneration | 2.56 MΩ | 80 kΩ | 2.56 MΩ/2^k |
| Cascode | nmos_rvt, l = 40n, 2 fins | 64 fins | 2·2^k fins |

The bias diode (2048 fins, 10 kΩ), the pedestal (6144 fins, 3.33 kΩ) and the cascode reference source (1024 fins, 20 kΩ) use the same fin density and drop, so the ratios hold at every corner and resistor spread.

Note that the resistors are ideal and carry no mismatch, so the figures below exclude resistor matching. A drawn version needs resistors whose own spread stays well under 1 %.

## Result

We ran eight seeds at typical in a scratch deck that put `delvtrand = agauss(0, 20 mV/√nfin, 1)` on every FinFET of the three DAC cells and the kit buffers. It read the operating points at the 31 unary carries and at codes 0 and 1023, with the same drive as the `dacsweep` testbench. This is not the committed `dac` testbench, which does not exist yet.

| Seed | Worst vdac DNL (LSB) | Worst idac DNL (LSB) | vdac at 0 / 1023 (V) |
|---|---|---|---|
| 1 | +0.83 | +0.69 | 0.234 / 0.480 |
| 2 | +1.01 | +0.86 | 0.223 / 0.465 |
| 3 | +0.72 | +0.77 | 0.192 / 0.419 |
| 4 | +0.72 | +0.67 | 0.172 / 0.386 |
| 5 | +0.89 | +0.76 | 0.216 / 0.453 |
| 6 | -1.10 | -1.10 | 0.236 / 0.482 |
| 7 | -0.74 | -0.74 | 0.223 / 0.463 |
| 8 | +0.73 | -0.69 | 0.205 / 0.438 |

The worst carry is 1.1 LSB, so the 2 LSB row holds with margin at typical on this run. The seeds were run before the final changes to the pedestal cascode and the decoupling capacitors, which do not enter a DC operating point.

The vdac end points move by up to ±15 % between seeds, mostly from the output mirror (64-fin diode, 32-fin compare copy). Combined with the +15 % resistor corner, a die like seed 6 reaches about 0.55 V at code 1023 in the slow corner, which is the edge of the pump range. A wider mirror would cut this but slows the summing node.
