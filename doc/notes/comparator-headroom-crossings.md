# Comparator headroom at the fast crossings: lower stage loads

We tried one change in the comparator for the miss at the fast crossings, the stage 2 to 4 loads at three quarters. It does not fix the miss, and it costs the cell its offset margin at fast. We record it here and do not propose it for the main line.

## What was seen

At the four fast crossings (fast transistors at 0.665 and 0.735 V, -20 and 110 C, passives at x1.15) the `dcc` bench gave a duty after trim of 41.809 to 43.229 %, against the specification's 48 to 52 %. In every case seed 8 ended its search at code 0, because comparator 2 answered 1 (duty high) at every step. The `comparator` bench of the first crossing run found, at both fast crossings at 110 C, seeds whose decisions never changed over the search range (see "dcc bench at the supply and temperature crossings", section Design miss at the fast crossings).

## Cause

In the hand runs of that note, seed 8's last deck showed only 12 to 53 mV across the input pairs of stages 2 to 4 at the fast crossings, against 39 to 78 mV at typical. The loads scale with `res_scale`, while the tails carry mirrors of a fixed 10 uA. At ff, 0.665 V and 110 C, an input of 85 mV at the first-stage gates reached the latch inputs as 0.6 mV, so the latch's own offset decided. A scratch deck of the same case with the stage 2 to 4 loads at three quarters answered correctly at -92 mV, with 49 mV at the latch inputs.

## Change

The loads of stages 2 to 4 go to three quarters, as in the scratch deck.

| Device | Before | After |
|---|---|---|
| Rload2_plus, Rload2_minus | 18.7 kOhm x res_scale | 14 kOhm x res_scale |
| Rload3_plus, Rload3_minus | 28 kOhm x res_scale | 21 kOhm x res_scale |
| Rload4_plus, Rload4_minus | 28 kOhm x res_scale | 21 kOhm x res_scale |

Each stage now drops 0.21 V in its loads at nominal passives, against 0.28 V before. The tails, `vb` and the ports are unchanged.

## Results

All figures come from the schematic with `GIGA_JOBS=2`.

### Duty after trim at the fast crossings

From signoff sim of the `dcc` bench at the four fast crossings with passives x1.15. The figures before the change are those of the crossing note.

| Crossing | duty_pct before | duty_pct after | Seed 8 after: duty, code | cpu_s |
|---|---|---|---|---|
| fast, 0.665 V, -20 C | 42.524 | 42.521 | 42.521 %, 0 | 206.2 |
| fast, 0.665 V, 110 C | 41.809 | 44.281 | 44.281 %, 4 | 200.3 |
| fast, 0.735 V, -20 C | 43.229 | 43.249 | 43.249 %, 0 | 208.3 |
| fast, 0.735 V, 110 C | 42.485 | 48.900 | 48.900 %, 14 | 197.5 |

Only the crossing at 0.735 V and 110 C now meets the specification's limits. Seed 8 still misses at the other three. The other seven seeds end between 49.200 and 49.916 % at all four crossings. Seed 3 at 0.665 V and -20 C, which gave 48.071 % before, now gives 49.630 % at code 10.

### Comparator at the sign-off corners

From signoff sim of the `comparator` bench at typical, slow and fast. The figures before the change are those of the last sign-off run.

| Figure | Typical before, after | Slow before, after | Fast before, after |
|---|---|---|---|
| offset_lsb, worst over 8 seeds | 0.3815, 0.7341 | 2.0048, 0.9878 | 0.7745, 2.0424 |
| worst seed after | 2 | 2 | 7 |
| gain_latch | 793.7, 392.7 | 403.7, 233.6 | 814.1, 389.8 |
| noise_lsb | 0.735, 0.793 | 0.843, 0.904 | 0.813, 0.876 |
| power_uw | 146.4, 147.4 | 152.4, 153.2 | 145.5, 146.3 |
| decision_ps | 71.2, 66.5 | 85.7, 98.4 | 50.5, 48.2 |
| wide_searches | 1, 5 | 5, 10 | 3, 5 |
| cpu_s | 127.4, 170.3 | 152.3, 205.0 | 144.4, 176.5 |

The offset at fast now misses the specification's `comparator_offset` of 1 LSB, on seed 7 (-2.0424 LSB against -0.7745 before). Typical stays under it with 0.7341 LSB. At slow the worst offset fell from 2.0048 to 0.9878 LSB, mostly because seed 3 moved from 2.0048 to 0.6211 LSB. We did not check by hand why seed 3 gained.

### Seed 8 at code 16, by hand

We reran seed 8's deck at code 16 from the crossing run above at 0.665 V, -20 C and 110 C, with the stage nodes written out (ngspice, one thread, the bench's 3 ps step cap). The table gives the change of each differential node from the end of the auto-zero to the decision, and the least voltage across the pair of each stage at the decision.

| Node | 0.665 V, -20 C | 0.665 V, 110 C |
|---|---|---|
| detector difference (mV) | -13.2 | -13.0 |
| first-stage gates (mV) | -12.18 | -12.24 |
| stage 2 drains (mV) | 1.17 | 4.76 |
| stage 3 drains (mV) | 0.27 | 3.00 |
| stage 4 drains (mV) | 0.14 | 2.73 |
| latch inputs (mV) | 0.83 | -1.70 |
| across pairs 2, 3, 4 (mV) | 34.9, 22.9, 26.6 | 59.2, 43.1, 48.7 |
| `q2` | 1 | 1 |

Stages 3 and 4 still have gains below one at these crossings, 0.23 and 0.52 at -20 C and 0.63 and 0.91 at 110 C. We did not write out the first-stage drains, so stages 1 and 2 together give 0.10 and 0.39. At -20 C the pairs of stages 3 and 4 have less than 30 mV across them. Their loads drop 345 mV (stage 2) and 375 mV (stages 3 and 4) at -20 C, against 210 mV at nominal passives and nominal current. With the loads at 14 and 21 kOhm x1.15 that is 21 and 16 uA a side, or 1.4 to 1.5 times the tail currents of the design, with an ideal 10 uA into `ib`. We have not found why the tails run high on this seed at this crossing.

### Sign-off corners of the dcc and pfdcp benches

From signoff sim of the `dcc` bench at typical, slow and fast, and of the `pfdcp` bench at typical. The `dcc` figures before the change are those of the last sign-off run. The `pfdcp` figures before it come from an earlier run at typical that gave the same -5.051 ps.

| Figure | Before | After | cpu_s after |
|---|---|---|---|
| `dcc` duty_pct, typical | 49.028 | 49.028 | 171.3 |
| `dcc` duty_pct, slow | 48.945 | 49.101 | 212.1 |
| `dcc` duty_pct, fast | 49.234 | 49.231 | 167.2 |
| `pfdcp` static_phase_error_ps, typical | -5.051 | -5.051 | 342.9 |
| `pfdcp` comparator_share_ps, typical | -1.993 | -1.993 | |

Both benches still meet the specification's limits at these corners. In the `pfdcp` run seed 7 stopped on the bench's first step cap and went through on its retry (`seeds_retried` = 1), which nearly doubled the run's CPU time against 184.3 s in the earlier run. Its static phase error moved from -0.067 to -0.072 ps.

## What it cost

- The chain's gain to the latch input halved at typical and fast, and fell by 42 % at slow. Three stages at three quarters of their load would keep 42 % of the gain if their transconductance stayed the same, so the stages lost a little less than their loads.
- With half the gain the latch's offset reaches the input doubled. The fast corner's worst offset grew by 2.6 times and now misses the specification's limit.
- The noise rose by 7 to 8 % at every corner. The power rose by about 1 uW, since the tails are unchanged.
- The worst decision time at slow grew from 85.7 to 98.4 ps, and the offset searches needed more wide retries at every corner.

## Why it falls short

The scratch deck showed a correct decision at -92 mV, the detector difference at code 1. Near the right code the detector gives only about 13 mV, and there the chain still attenuates at 0.665 V. A quarter less load still leaves the pairs of stages 3 and 4 with less than 30 mV at ff, 0.665 V and -20 C, where the loads carry more current than they were sized for. The same cut halves the gain at every sign-off corner.

## Open points

- A fix has to keep the drop in the loads constant over the passives and the transistor corner without lowering the load at nominal, for instance tails whose current follows 1/`res_scale`, or a `vb` that does not rise with `res_scale`. Neither was tried here.
- The tail currents of stages 2 to 4 at ff, 0.665 V and -20 C need a hand run with the currents written out, to tell the mirror's error from seed 8's mismatch.
- The slow corner's offset fell to 0.99 LSB with less gain, which may point to a headroom limit at slow as well. That deserves a hand run of seed 3 at slow.
- The `loop` bench was not run with this change.
