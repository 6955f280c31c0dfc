# Model bench at the supply and temperature crossings

## What was seen

In the first crossing run the `model` bench printed no figure at any of the eight crossings (slow and fast transistors at 0.665 and 0.735 V, each at -20 and 110 °C, passives at the opposite extreme).

- At six crossings a ring gain job stopped with "band N at code 0 runs at 0.66 to 1.39 times its guess".
- At slow, 0.735 V and -20 °C the pump job stopped with "0.0826 lies beyond the table from 0.15 to 0.55".
- At fast, 0.665 V and 110 °C the comparator's offset search stopped on seed 3, "every decision is 0 ... also with wide steps".

Once the first two were fixed, the same slow crossing at 0.735 V stopped on the PFD deck, which found no operating point. The first run had never reached it.

## Cause

- The ring decks take their time step and window from a guess plane fitted to the sign-off corners, and a point outside 0.8 to 1.2 times its guess fails. At the crossings the rings run well outside that plane. In the reruns the slow crossings ran up to 1.76 times their guesses (band 0 at 0.665 V and -20 °C) and the fast crossings down to 0.64 times (band 5 at 0.735 V and -20 °C).
- The loop's band was the plan's band for the sign-off corner (band 4 at slow, band 3 at fast). At a crossing that band need not reach the target. At slow, 0.735 V and -20 °C band 4 runs 4.356 to 5.201 GHz, so 4 GHz lies below code 0. The bench extrapolated the code and read `vdac` there, which gave the 83 mV. On the chip, band search would take the band whose codes reach the target, as the model itself does in its modes. The DAC's own range at that crossing is 164 to 362 mV (operating points of the bench's DAC deck), inside the pump's 0.15 to 0.55 V. So the stop came from the bench's choice of band, and `vdac` did not leave the pump's compliance.
- The PFD deck starts from an operating point with both flip-flops' inputs low. At slow, 0.735 V and -20 °C Newton lost it on the load gates and then named `ref`. In hand runs of the deck, gmin and source stepping, shunts of 10 GΩ and 1 TΩ on every node, a gmin of 1e-15, gear integration and nodesets on the outputs all failed. A start with `uic` ran through, with the supply applied at once and with it ramped.
- The comparator stop at fast and 110 °C comes from the cell, not the search (see "Comparator bench at the supply and temperature crossings").

## Fix

- A ring band with a point outside its guess bounds runs once more, with that point's measured frequency as its guess, as the `vco` bench already does. The bounds still apply to the second run. The impulse sensitivity deck and the code step deck take the guess that the loop's band ran with.
- The plan's band runs first. When its codes 0 to 1023 do not reach the target, the other bands run and the loop takes the one whose code for the target lies nearest 512. That band then runs again at the loop's precision, with the frequencies of its first run as guesses. The pump, the comparator seeds and the bias-path noise follow that band. At the sign-off corners the plan's band always reaches the target, so the decks are the same as before.
- A PFD deck with no operating point runs once more from zero with `uic` and the supply ramped over 0.3 ns. The reader already drops the first cycle.

## Figures after

Each row comes from a `signoff sim` of the `model` bench at that crossing, with the bench as committed with this note. The figures are the model's, on schematic block measurements. The slow crossing at 0.665 V and -20 °C ran before the chosen band's second run took the first run's frequencies as guesses. There that run started from the plane, fell outside the bounds and ran a third time at its measured frequencies.

| Crossing | Loop band (plan's band) | `bandwidth_mhz` | `phase_margin_deg` | `random_jitter_ps` | `relock_us` |
|---|---|---|---|---|---|
| slow, 0.665 V, -20 °C | 1 (4) | 6.537, missed | 55.88 | 42.856 | 0.840 |
| slow, 0.735 V, -20 °C | 3 (4) | 4.906 | 51.96 | 58.032 | 0.840 |
| slow, 0.665 V, 110 °C | 2 (4) | 4.919 | 48.83 | 46.183 | 0.996 |
| slow, 0.735 V, 110 °C | 3 (4) | 4.201 | 48.11 | 52.290 | 1.120 |
| fast, 0.665 V, -20 °C | 3 (3) | 4.203 | 66.81 | 48.212 | 4.000, not settled, missed |
| fast, 0.735 V, -20 °C | 5 (3) | 2.578 | 64.51 | 48.424 | 1.056 |
| fast, 0.735 V, 110 °C | 3 (3) | 2.379 | 63.03 | 37.749 | 1.064 |

The random jitter misses the specification's 5 ps at every crossing, as it does at the sign-off corners. That miss is already on the pending list.

At the sign-off corners (`signoff sim` of the `model` bench with `--corner typical,slow,fast`) the bench prints the figures of the CI run of commit aea3a66:

| Corner | `bandwidth_mhz` | `phase_margin_deg` | `random_jitter_ps` | `relock_us` |
|---|---|---|---|---|
| typical | 3.832 | 59.12 | 50.647 | 0.960 |
| slow | 2.211 | 61.25 | 40.893 | 1.080 |
| fast | 3.588 | 48.67 | 51.480 | 1.128 |

## vdac against the pump's compliance

The same runs give `vdac` at codes 0 and 1023 from the bench's DAC deck (schematic).

| Point | `vdac_mv_0` | `vdac_mv_1023` | `lock_vf_mv` |
|---|---|---|---|
| typical | 195.55 | 423.43 | 360.00 |
| slow | 230.53 | 475.44 | 422.64 |
| fast | 171.80 | 372.27 | 227.81 |
| slow, 0.665 V, -20 °C | 157.33 | 344.72 | 223.17 |
| slow, 0.735 V, -20 °C | 164.30 | 362.43 | 219.23 |
| slow, 0.665 V, 110 °C | 174.75 | 378.25 | 244.32 |
| slow, 0.735 V, 110 °C | 180.42 | 393.57 | 275.21 |
| fast, 0.665 V, -20 °C | 216.13 | 456.12 | 337.63 |
| fast, 0.735 V, -20 °C | 226.51 | 481.72 | 315.94 |
| fast, 0.735 V, 110 °C | 250.09 | 520.86 | 436.07 |

`vdac` stays inside the pump's 0.15 to 0.55 V at every point, but with less room than the plan's span of about 0.18 to 0.42 V suggests: 7 mV at the bottom (slow, 0.665 V, -20 °C) and 29 mV at the top (fast, 0.735 V, 110 °C).

## Bandwidth above the window at slow, 0.665 V and -20 °C

At this crossing the model's N = 16 mode settles in band 1 at code 351, with the pump table's setting 1 for that band and mode. The ring's gain there is 0.935 MHz per LSB, and the bandwidth comes to 6.537 MHz, above the specification's 6 MHz. The other two modes give 5.423 and 4.728 MHz. The register's pump table (`rtl/pump_table.svh`) is fitted to the parameter files of the three sign-off corners alone, and gives band 1 at N = 16 the higher setting. We propose that `make model-table` also read the parameter files of the crossings, so that each band and mode takes a setting that keeps every corner and crossing inside the window. Whether one setting can do so for band 1 at N = 16 has not been checked.

## Relock at fast, 0.665 V and -20 °C

The model did not relock within its 4 µs window (`relock_settled` = 0) at this crossing, worst with comparator seed 3. The bench's search put that seed's offset at 18.76 mV, about 80 LSB, where the other seeds stay within a few LSB. `hold` pulls `vf` onto `vdac` in standby, so after the exit the loop has to walk `vf` back by the whole offset. The cause lies in the comparator, and "Comparator bench at the supply and temperature crossings" gives what we found.

## Fast, 0.665 V and 110 °C

The rerun at this crossing still printed no figure, and its four rows stand as not measured. The ring, pump and other block jobs ran through, and the bench stopped on comparator seed 3, whose search stayed open also with the widest steps. That seed gives no decision of 1 there at any input we tried (see "Comparator bench at the supply and temperature crossings"), so the miss is the cell's.
