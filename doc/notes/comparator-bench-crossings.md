# Comparator bench at the supply and temperature crossings

## What was seen

In the first crossing run the `comparator` bench printed no figure at six of the eight crossings.

- At the four -20 °C crossings the DAC deck, which sets the bench's common modes and its LSB, found no operating point. Gmin stepping, source stepping and the transient operating point all failed, and ngspice ended with "trouble with node iref".
- At the two fast crossings at 110 °C the offset search of seed 3 at the lock common mode stopped with "every decision is 0, so the offset lies above the searched range, also with wide steps".

With the DAC deck fixed, the two fast crossings at -20 °C stopped on seed 3 in the same way.

## Cause of the DAC stop

We ran the four failed decks by hand, each in its own ngspice process.

| Crossing | As written | With nodesets on the bias block's gate lines | Then also 10 GΩ on every node |
|---|---|---|---|
| fast, 0.665 V, -20 °C | code 1023 fails | converges | converges |
| fast, 0.735 V, -20 °C | code 1023 fails | code 1023 fails | converges |
| slow, 0.665 V, -20 °C | code 1023 fails | code 1023 fails | converges |
| slow, 0.735 V, -20 °C | code 1023 fails | code 1023 fails | converges |

Codes 0 and the lock code converged in every deck. The deck set a nodeset on `ib_dac` alone, while the `dac` bench also sets `iref` and the bias block's mirror and cascode gate lines. Where the nodesets were not enough, ngspice named the steering nodes of the unary cells (`nsteer_dump`) and the bias block's `drain_dac` as singular before it gave up.

So `iref` is not the cause. It is the node ngspice names last, once Newton has lost the bias block's gate lines or the unary cells' steering nodes, which sit between two off devices at -20 °C. This agrees with the notes "DAC testbench: lost operating points at fast and a short wake window at slow" and "DAC bench: a seed with no operating point at a crossing", and the other benches that stop on `iref` at the crossings should be read the same way.

## Cause of the open searches

The wide steps start at 2 LSB and reach about 4 LSB either side (about 1 mV). We reran seed 3's search decks by hand with the start of `vf` moved.

- Fast, 0.735 V, -20 °C: after its two settling decisions the cell gave 1 at +20 mV and 0 at -20 mV, so its offset lies between about 1 and 19 mV. That is an offset beyond the wide steps, and a wider search finds it.
- Fast, 0.665 V, 110 °C: the cell gave 0 at every decision with `vf` 5 mV below and 2, 5 and 20 mV above `vdac`. At 60 mV above it gave 1 for six decisions and then 0 while the input stayed at 59 mV. In the decide phase the first stage's outputs moved by 59 mV for 54 mV at its gates (a gain near 1.1), with the drains at 0.30 and 0.36 V and the gates at 0.43 and 0.48 V. The note "Comparator offset after auto-zero over mismatch" gives the chain a gain of about 800 to the latch at the fast sign-off corner. This is a fault of the cell at that crossing, and no search range can give it a figure.

Both fast crossings take the resistors at x1.15 against fast transistors, which the fast sign-off corner (x0.85) does not.

## Fix

- A DAC deck with no operating point runs once more with the `dac` bench's nodesets on `iref` and the bias block's gate lines, and with 10 GΩ on every node. The bench then prints `dac_retried`. At fast, 0.665 V and -20 °C the lower shunt moved `vdac` by 12 µV at code 0 and 53 µV at code 1023, and the LSB by 1.7 parts in 10,000.
- The first deck stays as it was. In a first run of the sign-off corners with the nodesets in every deck, the typical LSB moved from 0.22217 to 0.22230 mV and the worst offset from 0.3815 to 0.3619 LSB, so the DAC's operating point at 1 TΩ is only known to a few parts in 10,000.
- A search whose bracket stays open with the wide steps runs once more with steps from 64 LSB (16 LSB at the ends of the range), which reach about 128 LSB. The model bench's seed searches do the same.

## Figures after

Each row comes from a `signoff sim` of the `comparator` bench at that crossing, on the schematic with eight mismatch seeds. `wide_searches` counts the searches that ran again with wider steps.

| Crossing | `offset_lsb` | `noise_lsb` | `lsb_mv` | DAC retry | `wide_searches` |
|---|---|---|---|---|---|
| slow, 0.665 V, -20 °C | 2.0491, missed | 0.967 | 0.18290 | yes | 8 |
| slow, 0.735 V, -20 °C | 1.1196, missed | 0.891 | 0.19331 | yes | 3 |
| fast, 0.665 V, -20 °C | 80.0314, missed | 0.532 | 0.23423 | yes | 5 |
| fast, 0.735 V, -20 °C | 16.0076, missed | 0.472 | 0.24898 | yes | 4 |
| fast, 0.665 V, 110 °C | no figure: seed 3 open also with the widest steps | | | | |
| fast, 0.735 V, 110 °C | 16.0531, missed | 0.683 | 0.26411 | no | 6 |

The two slow rows ran before the widest pass was added, and with the nodesets still in the first DAC deck. That deck failed there in both forms and the retry deck is the same, and none of their searches stayed open after the wide steps, so the committed bench runs the same decks.

At the fast crossings the worst offsets come from seeds 3 and 6.

| Crossing | Seed 3, lock / low / high (LSB) | Seed 6, lock / low / high (LSB) |
|---|---|---|
| fast, 0.665 V, -20 °C | +79.98 / +80.03 / +80.02 | -23.98 / -24.02 / -24.03 |
| fast, 0.735 V, -20 °C | +16.00 / +16.01 / +16.00 | -0.99 / -1.04 / -0.99 |
| fast, 0.735 V, 110 °C | +15.99 / +16.05 / +16.04 | -1.99 / -1.97 / -1.85 |

Seed 3's results lie within 0.06 LSB of a whole number of LSB at all three crossings, which a true offset would rarely do, and the low and high searches start from the lock result. We therefore take them as search results rather than confirmed offsets. The hand runs above do confirm that seed 3's offset at fast, 0.735 V and -20 °C lies between about 4 and 76 LSB, so the row misses by far either way. The model bench at fast, 0.665 V and -20 °C found 18.76 mV for seed 3 at its own common mode, about 80 LSB again.

At the sign-off corners (`signoff sim` of the `comparator` bench with `--corner typical,slow,fast`) the bench prints the figures of the CI run of commit aea3a66. None of their DAC decks needed the retry.

| Corner | `offset_lsb` | `noise_lsb` | `lsb_mv` | `wide_searches` |
|---|---|---|---|---|
| typical | 0.3815 | 0.735 | 0.22217 | 1 |
| slow | 2.0048, missed | 0.843 | 0.23907 | 5 |
| fast | 0.7745 | 0.813 | 0.19552 | 3 |

## Open

The offset at fast transistors with the resistors at x1.15 is a miss of the cell, not of the bench, and at 0.665 V and 110 °C seed 3 stops deciding 1 at all. Both fast crossings at 110 °C and both at -20 °C share the resistor spread that the fast sign-off corner leaves out, so we suspect the chain's gain with the loads at x1.15. We propose to run the `cmp` bench (no mismatch) at these four crossings for the gain at the latch, and to probe each stage of seed 3 in the decide phase at fast, 0.665 V and 110 °C. If the first stage's gain near 1.1 holds, its load and tail current want resizing so that the pair keeps its margin across the resistor spread. The cell was not changed here.
