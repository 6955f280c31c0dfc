# DAC unit cells: matching at a 39 nA LSB

## What failed

The first plan ran the unary and binary sources in strong inversion, where the current mismatch is about 2σVt/Vov. That does not fit this DAC. The code current spans 40 µA, so one LSB is 39 nA. With Vov = 0.2 V the mismatch model (20 mV/√nfin on every device) needs about nine fins per LSB to keep the carry DNL under 2 LSB, and at that overdrive even an l = 1 µm fin carries 0.5 to 1 µA. The array would draw several milliamperes against a DAC budget of 0.2 mW.

## Cause

The mismatch model is a threshold offset per device that does not scale with gate length. Only two things reduce the current error of a unit: more fins, and a smaller gm/Id. A long channel lowers the current per fin but leaves gm/Id high at our current density, so it buys nothing.

## Fix

We run the sources in weak inversion and degenerate each one with an ideal resistor that drops 0.15 V at typical. The relative current error of a fin is then σVt/(V_R + n·Ut), about 0.11 per fin at typical and 0.13 at the fast corner, against 0.6 without the resistor. Every source is built from the same unit:

| Element | Unit | Unary cell (32 LSB) | Binary cell k |
|---|---|---|---|
| Source | nmos_lvt, l = 100n, 8 fins | 256 fins | 8·2^k fins |
| Degeneration | 3.84 MΩ | 120 kΩ | 3.84 MΩ/2^k |
| Cascode | nmos_rvt, l = 40n, 2 fins | 64 fins | 2·2^k fins |

The bias diode (2048 fins, 15 kΩ), the pedestal (6144 fins, 5 kΩ) and the cascode reference source (1024 fins, 30 kΩ) use the same fin density and drop, so the ratios hold at every corner and resistor spread. All resistors scale with `res_scale`.

Note that the resistors are ideal and carry no mismatch, so the figures below exclude resistor matching. A drawn version needs resistors whose own spread stays well under 1 %.

## Result

The `dac` testbench draws `delvtrand = agauss(0, 20 mV/√nfin, 1)` on every FinFET of the deck, the kit buffers and the bias block included, for seeds 1 to 8. Each seed walks the 31 unary carries in one transient, and its DNL is taken against the LSB from its own codes 0 and 1023. The figures come from the schematic (transistors), run with `signoff sim signoff/giga_retain.toml dac --corner NAME`.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Worst vdac carry DNL over 8 seeds (LSB) | +1.003 (seed 7) | +0.881 (seed 4) | +1.193 (seed 7) |
| Worst idac carry DNL over 8 seeds (LSB) | +0.974 (seed 7) | +0.784 (seed 7) | +1.173 (seed 7) |
| vdac LSB over the seeds (mV) | 0.192 to 0.238 | 0.223 to 0.243 | 0.162 to 0.214 |
| vdac at code 0 over the seeds (mV) | 166 to 214 | 205 to 245 | 141 to 191 |
| vdac at code 1023 over the seeds (mV) | 365 to 457 | 434 to 494 | 308 to 410 |
| CPU of the testbench (s) | 221 | 221 | 339 |

Typical and slow ran on commit babc423 and fast on commit 253fba7, which only adds nodesets to the nominal deck. The worst carry is 1.19 LSB at the fast corner, so the specification's limit of 2 LSB holds on every seed. Seeds 4 and 7 are the worst two at every corner, because the threshold offsets of a seed do not change with the corner. A change to the device list of the deck shifts the draws of every later device, so the seeds of older runs are other dies.

The vdac end points move by up to ±15 % between seeds, mostly from the output mirror (64-fin diode, 32-fin compare copy). Combined with the +15 % resistor corner, a die at the top of that spread reaches 0.49 V at code 1023 in the slow corner, inside the pump's range of 0.15 to 0.55 V. A wider mirror would cut the spread but slows the summing node.
