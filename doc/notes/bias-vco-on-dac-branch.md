# Bias block: ib_vco back on the DAC's branch

## What was seen

With the sleeping outputs on a reference branch of their own, `ib_vco` was mirrored from `sleep_mirror_gate` and `sleep_cascode_gate` while `ib_dac` stayed on `mirror_gate` and `cascode_gate`. The `vco` bench at typical then gave a least seed overlap of 2.71 % (seed 1) against the project row `band_overlap_seeds` of 10 %, and the ratio of band step to code span in the ring current ran from 0.360 to 0.936 over the eight seeds against 0.653 nominal (see "Seed band overlap after the bias sleep branch").

## Cause

The band step comes from the band legs on `ib_vco` and the code span from `idac`, which the DAC draws from `ib_dac`. With the two outputs on different copies of the `iref` diode, each copy with its own 64-fin reference source, a seed's offsets in the reference side move the two currents apart and the ratio no longer holds.

## Fix

`Nsource_vco` and `Ncascode_vco` take `mirror_gate` and `cascode_gate` again, so `ib_vco` and `ib_dac` share the reference side as they did before the split. The sleep branch now serves five outputs. Under `sleep` the ring's copy is not switched at its gates but steered at the cascode drain (`steer_vco`):

- `Nvco_pass`, an 8-fin pmos, passes the current to `ib_vco` while `asleep` is low.
- `Nvco_dump`, a 4-fin pmos, passes it to vss while `awake_buffered` is low.
- `asleep` and `awake_buffered` come from two 2-fin inverters in series on `awake`, so `pd` also steers the current away.
- `Csteer` (50 fF) on `steer_vco` holds the node through the short time at entry when neither switch conducts.

Both switches are pmos, so `steer_vco` sits about one pmos gate-source voltage above vss in both states and the source and cascode stay saturated. Scratch operating points of the cell without mismatch, with the replica bias on `ib_vco` and a 10-fin diode on `ib_dac`, gave:

| Corner | `steer_vco` awake (V) | `steer_vco` asleep (V) | `ib_vco` asleep |
|---|---|---|---|
| Typical | 0.324 | 0.313 | 0.15 pA |
| Slow | 0.305 | 0.299 | 0.7 pA |
| Fast | 0.330 | 0.318 | 0.12 pA |

Awake, `ib_vco` came within 0.03 % of `ib_dac` at the three corners, with `ring_ib` at 0.25 to 0.30 V.

We tried two other forms first, in scratch reruns of the dac bench's standby deck at typical:

- An nmos pass switch on `awake` with a pmos dump to vss. The replica bias holds `ring_ib` at 0 V under `sleep`, so at exit the nmos pulled `steer_vco` from 0.31 to 0.06 V. The cascode's gate-drain capacitance pulled `cascode_gate` down by 25 mV, and `ib_dac` rose by 32 % for about 100 ps. The bench printed -5.15 % at entry, because its window ends at exit (commit a9b5ebf).
- The pmos pair without `Csteer`. `steer_vco` rose by 41 mV in the gap at entry, and `ib_dac` moved by -7.2 % at entry and +6.5 % at exit.

A dump to vdd, as on the sleep branch's nmos copy, does not suit a sourcing copy, because lifting its drain to vdd stops its current and swings its source's drain.

## Cost

- The ring's copy draws its 10 µA in standby as well. In the scratch reruns of the standby deck at typical the circuit drew 195.2 µA in standby against 185.2 µA with the previous cell, and 359.7 µA awake in both.
- The cell holds 39 FinFETs, two resistors and one capacitor.
- `ib_vco` settles within 1 % about 4.9 ns after the sleep pin falls, against 2.6 ns with the previous cell on the same deck, because `ring_ib` starts from 0 V and `Csteer` gives back its charge. The other outputs settle in 1.3 ns.

## Figures after the fix

From the schematic (transistors), run with `signoff sim signoff/giga_retain.toml BENCH --corner NAME` on commit 9e41d87.

| Figure | `dac`, typical |
|---|---|
| standby_vf_lsb | +0.3048 |
| standby_vf_end_lsb | +0.0003 |
| sleep_ib_dac_peak_pct | +2.735 |
| sleep_ib_dac_pct | 0 |
| sleep_off_na | 1.4812 |
| sleep_entry_ns | 0.872 |
| sleep_exit_ns | 4.869 |
| standby_ua | 195.18 |
| awake_ua | 359.74 |
| dnl_lsb (8 seeds) | 1.0359 |
| cpu_s | 339.3 |

In the scratch reruns of the standby deck at typical the previous cell gave an `ib_dac` excursion of +3.0 % and -1.7 % at entry and +0.8 % and -1.8 % at exit, and the new one +2.7 % and -1.6 % at entry and +0.7 % and -1.0 % at exit. The DNL differs from earlier runs because the added devices change every seed's draws.

The `vco` bench at typical (759.1 s of CPU) gave 1.6311 to 5.4981 GHz with 33.84 % overlap and all 24 points oscillating. Over the seeds:

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Least overlap (%) | 19.95 | 37.47 | 30.82 | 50.59 | 35.86 | 23.47 | 23.33 | 33.02 |
| Bands in order | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| Band step / code span | 0.764 | 0.610 | 0.682 | 0.466 | 0.605 | 0.742 | 0.752 | 0.637 |

`overlap_seeds_pct` is 19.95 % against the row's 10 %, and `bands_in_order` is 1. The ratio is the mean step between adjacent bands at code 0 over the mean span of a band, both in the ring current of the bench's DC points.

The same cell was then run on commit 53942ac, with the `dac` testbench's fixes below. The `vco` bench at typical gave the same figures as above (19.95 % least seed overlap, bands in order on every seed, 1.6311 to 5.4981 GHz, 620.4 s of CPU). The `power` bench at typical found the whole deck's operating point by source stepping, as before, and gave these figures.

| Figure | `power`, typical | CI run of commit f24e23e, previous cell |
|---|---|---|
| active_mw | 1.4141 | 1.414 |
| standby_mw | 0.1841 | 0.177 |
| cpu_s | 1021.8 | 1,145 |

The 7 µW more in standby is the ring's copy, which now draws its 10 µA to vss.

## Open points

The `dac` testbench then stopped at fast, where seed 4 and the standby deck found no operating point ("trouble with node iref"), and at slow, where its standby figures found `ib_vco` still settling. The first came from a weakly held stack node in the DAC's unary cells, not from this cell. The second came from a wake window in the testbench shorter than the 5.75 ns that `ib_vco` now takes to return at slow. Both are fixed in the testbench, with figures at the three corners, in "DAC testbench: lost operating points at fast and a short wake window at slow".

The ratio still spreads by -29 % to +17 % of nominal. Part of it is the bias outputs' own sources. A scratch operating-point run of the cell at typical, with `delvtrand` on the bias devices alone and the replica bias on `ib_vco`, gave a spread of 11.6 % (one sigma) in `ib_vco` / `ib_dac` over 30 seeds. Each 64-fin source at 40 nm carries 156 nA a fin with about 0.22 V of gate drive, near threshold, where an offset moves the current most. Longer output sources would reduce this at some cost in output headroom, which has not been tried.
