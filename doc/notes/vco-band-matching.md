# Band legs mismatched past the band overlap

## What was seen

The first band legs were 3, 6 and 12 fins of lvt at 1 uA a fin, mirrored without degeneration from a 10-fin diode, and one tenth of `idac` came from a 2-fin copy of a 20-fin diode. The nominal bands overlapped by 17 to 22 % over the corners, but the design review (R13) put the step between bands 3 and 4 at a sigma of 1.8 uA against 0.9 uA of overlap.

We checked it with a scratch run of the `vco` bench's deck at typical: DC operating points at every band edge of mismatch seeds 1 to 8, with `delvtrand` on every FinFET. In the ring's supply current the least overlap of adjacent bands ran from -64 % to +33 % over the seeds. Five of the eight seeds had a gap, and on seed 1 band 4 ran below band 3 at code 0.

## Cause

- Each leg's error is about its threshold offset times gm/Id, 20 to 25 % of a 3-fin leg, and the step from band 3 to band 4 takes the errors of all three legs.
- The span that `idac` adds to a band ran from 105 to 192 uA of ring current against 142 uA nominal, from the 2-fin fine mirror and the DAC's own spread together.
- Outside the ring, the bias block's `ib_vco` (9.6 to 12.2 uA) and the DAC's `idac` span (33.5 to 47.7 uA) do not track. Their ratio, which sets the band step against the band span, moved by -10 % to +5 % over the seeds. The ring cannot correct this, so the nominal overlap needs room for it.

## Fix

Every device that mirrors `ib` or `idac` in `replica_bias` now has an ideal source resistor that drops 0.1 V at typical, with the same fin density as its diode, as the DAC's sources do. With the resistor a 20 mV offset moves a fin's current by about 15 % instead of 60 %, and with 40 fins per uA the step from band 3 to band 4 has a sigma near 0.1 uA by estimate.

| Device | Fins | Resistor | Current at typical |
|---|---|---|---|
| `Nib_diode` | 400 | 10 kOhm | 10 uA |
| `Nbase` | 360 | 11.1 kOhm | 9 uA |
| `Nband0`, `Nband1`, `Nband2` | 100, 200, 400 | 40, 20, 10 kOhm | 2.5, 5, 10 uA |
| `Nidac_diode` | 400 | 1.5 kOhm | 31 to 70 uA |
| `Nfine` | 40 | 15 kOhm | 3.1 to 7 uA |
| `Namp_tail` | 40 | 12.5 kOhm | 4.5 uA |

- The band step is now 2.5 uA instead of 3 uA, so the nominal overlap rises to about 34 %, which leaves room for the ratio error outside the ring. The range still covers 2.6 to 4.5 GHz at every corner.
- The band switches grew to 4, 8 and 16 fins, so that each carries 0.6 uA a fin and all three drop the same few millivolts. At slow, band 7 and code 1023 the largest leg keeps 0.145 V across its device.
- The amplifier tail drops only about 55 mV, because the amplifier's common source sits near 0.15 V.
- The resistors are ideal and carry no mismatch. A drawn version needs resistors that match well under 1 %.

## Result

The `vco` bench, typical corner, schematic, with the eight seeds read from DC operating points (see the note on the seed method):

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Least overlap (%) | 27.22 | 26.14 | 28.34 | 29.34 | 36.56 | 33.28 | 27.07 | 30.09 |
| Bands in order | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

The least overlap over the seeds is 26.14 % against the project row's 10 %. Without mismatch the bands overlap by 33.73 % at typical, 33.53 % at slow and 36.32 % at fast.
