# Range lost at the cold slow crossing

## What was seen

The first crossing run (`make crossings` on commit 3c2fd84, `vco` bench, schematic) put the bottom of band 0 at 2.929 GHz at slow transistors, 0.665 V and -20 C with the passives at x0.85. That misses the specification's lowest output frequency of at most 2.9 GHz. The other end was thin too: the top of band 7 reached only 4.163 GHz at fast transistors, 0.735 V and -20 C with the passives at x1.15, against at least 4.1 GHz.

| Crossing | Band 0, code 0 | Band 7, code 1023 |
|---|---|---|
| ss 0.665 V -20 C, R and C x0.85 | 2.929 GHz | 7.129 GHz |
| ff 0.735 V -20 C, R and C x1.15 | 1.374 GHz | 4.163 GHz |

## Cause

The two crossings sit 2.1 times apart at the bottom of the range, but the ring spans only 2.4 to 3 times from the bottom of band 0 to the top of band 7. As in the note on the range lost at a crossed corner, a slow, cold ring at low tail current runs fast, because the loads' small-signal resistance follows the threshold, and fast passives speed it up further. At 12.1 uA of summed current, the bottom of band 0 had no room left there.

## Attempt

The replica bias's base current drops from 9 to 8.4 uA (`Nbase` 336 fins over 11.9 kOhm). The band step rises from 2.5 to 2.6 uA (legs of 104, 208 and 416 fins over 38.5, 19.2 and 9.62 kOhm), so the top of band 7 gains 0.1 uA while the bottom of band 0 loses 0.6 uA. The legs keep their 0.1 V source drop and their fin density, so their matching is unchanged. The band overlap falls from about 36 % to 33 % of a band's span in current.

## After

`signoff sim` of the `vco` bench (schematic) on the changed cell:

| Run | Band 0, code 0 | Band 7, code 1023 | Overlap | Overlap over eight seeds |
|---|---|---|---|---|
| ss 0.665 V -20 C, R and C x0.85 | 2.725 GHz | 7.142 GHz | 26.35 % | |
| ff 0.735 V -20 C, R and C x1.15 | 1.436 GHz | 4.179 GHz | 32.54 % | |
| typical | 1.536 GHz | 5.513 GHz | 31.06 % | 17.32 % |

The top at the fast, cold crossing keeps only 1.9 % of margin. It is the row's thinnest point, and the doubled wire load took 0.5 % off the top at the sign-off corners.

## Outcome

The change stays off the main line. In `.ci/run` on a clean clone of commit 0e31b02, which carried it, `lock_typical` failed: the settling run locked (0.68 ps mean, 3.23 ps pp at code 817), but the ten transistor cycles started at code 815, two codes below that lock point, and their code walked down by 6 to 8 codes, so the minus run's correction had no sign and `sign_right` read 0. The replica bias is back at a 9 uA base and 2.5 uA band steps, and `range_low` at the cold slow crossing stays a listed miss until the runs in lock start from the settling run's own code.
