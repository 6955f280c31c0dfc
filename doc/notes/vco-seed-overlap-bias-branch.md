# Seed band overlap after the bias sleep branch

## What was seen

After the bias block gave its sleeping outputs a reference branch of their own, the `vco` bench stopped at typical before printing its seed figures. Seed 1 drew 1.648 mA from the ring supply at band 7 and code 1023, beyond the top of the current-to-frequency curve (1.564 mA, band 7 at code 1023 with a 13 uA reference), so no row of the bench was measured.

With the curve's top end moved to 15 uA the bench ran through, and the seeds' overlap fell well below the project row:

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Least overlap (%) | 2.71 | 22.31 | 32.50 | 64.10 | 39.08 | 24.38 | 6.71 | 21.81 |
| Bands in order | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

The nominal figures of the same run were 1.6322 to 5.5023 GHz with 33.76 % overlap. The design note of the oscillator gives 1.640 to 5.524 GHz and 33.73 % from before the bias change, and the note on band matching gives 26.14 % as the least seed overlap.

## Cause

From the ring currents of the seeds' DC points, we took the mean step between adjacent bands at code 0 and the mean span of a band from code 0 to 1023:

| Die | Band step (uA) | Code span (uA) | Ratio |
|---|---|---|---|
| nominal | 91.5 | 140.2 | 0.653 |
| seeds 1 to 8 | 65.0 to 128.6 | 116.8 to 180.6 | 0.360 to 0.936 |

Overlap follows from one minus this ratio, so seeds 1 and 7 (0.936 and 0.926) have almost none left. The band step comes from the band legs on `ib_vco`, and the code span from `idac`, which the DAC draws from `ib_dac`. In the present bias cell `ib_vco` is mirrored from the sleep branch's own gates (`sleep_mirror_gate`, `sleep_cascode_gate`), while `ib_dac` stays on the main mirror, so a seed's reference-side offsets no longer move both currents together. At the band edges the seeds' ring currents lie at 0.78 to 1.37 times the nominal ones, and at the curve's two ends (band 0 at code 0, band 7 at code 1023) at 0.84 to 1.32 times. We did not rerun the earlier bias cell on the same seeds, because a different device count draws different offsets, so the share of the split in this spread is not measured.

## Fix

The bench's curve now ends at 15 uA (1.5 times the reference) at band 7 and code 1023, with its first guess scaled the same. A scratch transient at 15 uA ran at 7.447 GHz with full swing, 0.935 times its guess. This lets the bench read every seed again, and leaves the reach check in place.

The overlap itself is not fixed. It needs the band legs and the DAC copy to share their reference branch again, or a sleep branch matched to the main one well enough to hold the ratio within about 0.1 of nominal, which is for the bias cell to provide.

## After

`signoff sim signoff/giga_retain.toml vco --corner typical`, schematic, 669.7 s of CPU: every nominal figure as above, all 24 points oscillating, `f_end_b7_c1023_ghz` 7.4474, `overlap_seeds_pct` 2.71 (row `band_overlap_seeds` missed) and `bands_in_order` 1.
