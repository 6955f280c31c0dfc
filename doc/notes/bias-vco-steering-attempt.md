# Bias block: ib_vco steered on the DAC's branch, not taken

## What was seen

Since the bias block gave its sleeping outputs a reference branch of their own, `ib_vco` and `ib_dac` come from different copies of the `iref` diode. The band step of the ring follows `ib_vco` and the code span follows `idac`, so a seed's offsets on the reference side move the two apart. The `vco` bench at typical gave a least seed overlap of 2.71 % (seed 1) against the project row `band_overlap_seeds` of 10 % (see "Seed band overlap after the bias sleep branch").

## What we tried

`ib_vco` went back onto `mirror_gate` and `cascode_gate`, and under `sleep` its current was steered at the cascode drain rather than switched at the gates: an 8-fin pmos passed it to `ib_vco`, a 4-fin pmos sent it to vss, both driven from `awake` through two inverters, with 50 fF on the steering node to carry it through the gap at entry. An nmos pass switch and the pmos pair without the capacitor were tried first and moved `ib_dac` by up to 32 % and 7 % at the sleep edges.

Schematic runs with the steered cell (`signoff sim`, eight seeds):

| Bench, corner | Result |
|---|---|
| `vco`, typical | least seed overlap 19.95 %, bands in order on every seed, 759 s of CPU |
| `dac`, typical | DNL 1.04 LSB, `standby_vf_lsb` +0.30, 195 µA in standby |
| `dac`, fast | seed 4 and the standby deck find no operating point ("trouble with node iref") from the nominal run's node voltages, and seed 4 still finds none with the bias block's node voltages left out |
| `dac`, slow, with the bias block's node voltages left out | the standby run does not settle by the end of its window |

## Status

The steered cell fixes the seed overlap but costs the `dac` bench its operating point at fast, so it is not in `cells/bias.sch`. The row stays open in `signoff/pending`. The next attempt should start the `dac` decks from the cell's own operating point at each corner rather than from the nominal run's node voltages, or give `iref` a start-up path that needs no node set.
