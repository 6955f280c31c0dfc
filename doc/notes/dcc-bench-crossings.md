# dcc bench at the supply and temperature crossings

In the first crossing run the `dcc` bench gave a figure at only one of the eight crossings (slow transistors, 0.735 V, 110 C). Each crossing puts slow or fast transistors at 0.665 or 0.735 V and at -20 or 110 C, with the passives at the opposite extreme (x0.85 on slow transistors, x1.15 on fast ones).

| Crossing | Stop |
|---|---|
| fast, 0.735 V, -20 C | band 2 needs idac 124.3 uA for 3.0 GHz |
| fast, 0.735 V, 110 C | band 2 needs idac 97.3 uA |
| fast, 0.665 V, -20 C | seed 2 at code 16 has not settled, duty 51.60 then 51.66 % |
| fast, 0.665 V, 110 C | seed 2 at code 16 has not settled, duty 51.96 then 52.01 % |
| slow, 0.665 V, -20 C | band 4 needs idac -49.6 uA for 4.0 GHz |
| slow, 0.735 V, -20 C | band 4 needs idac 12.9 uA |
| slow, 0.665 V, 110 C | band 4 needs idac -6.8 uA |

## Ring band

The bench ran the ring in the band of the corner's loop run (band 2 at fast, band 4 at slow) and accepted idac only from 20 to 80 uA. The crossings move the ring by more than that range holds.

- Slow passives on fast transistors slow the ring. At 0.735 V and -20 C band 2 ran at 2.03 GHz at 45 uA and 2.29 GHz at 66.5 uA, against 2.49 GHz at 45 uA at 0.665 V.
- Fast passives on slow transistors speed it up. At 0.665 V and -20 C band 4 ran at 5.72 GHz at 45 uA.

Fix: the bench keeps its idac search, but runs its secant in summed band current (9 uA, 3 uA a band and a tenth of idac), so a run in one band and a run in the next share one line. When the idac needed falls outside 20 to 80 uA, the ring moves one band at a time at the same summed current, 30 uA of idac a band, until a band holds it. The bench now prints the band as `ring_band`. The sign-off corners still hit in their planned band, and typical and fast reach the same idac as before.

## Duty window at 0.665 V with slow passives

The bench takes the duty over two clock periods from 1.6 ns and fails a run whose duty moved by more than 0.05 % from the two periods one period earlier. At 3.0 GHz each of those windows holds one whole period. We reran seed 2's failed deck (fast, 0.665 V, -20 C, code 16) to 6 ns at the bench's 3 ps step cap and at 0.5 ps.

| Period from (ns) | 3 ps cap (%) | 0.5 ps cap (%) |
|---|---|---|
| 1.41 | 51.604 | 51.592 |
| 1.75 | 51.664 | 51.647 |
| 2.08 | 51.661 | 51.664 |
| 2.41 | 51.677 | 51.670 |
| 3.41 | 51.664 | 51.673 |
| 5.41 | 51.689 | 51.673 |

The duty really still moves at 1.6 ns. The 0.5 ps run moves by 0.055 % between the two periods that the check compares, so the check is not finer than the step's resolution. The 110 C deck gave the same picture, 51.965 then 52.013 % at 0.5 ps, and 52.033 % from 2.75 ns on.

The cause is the buffer's coupling capacitors, 10 fF behind 50 kOhm, which settle from the operating point with a time constant of 0.5 ns at nominal passives and 0.66 ns at x1.15. The window start of 1.6 ns was set at typical.

Fix: the window start scales with the product of `res_scale` and `cap_scale` and is never earlier than 1.6 ns. It moves to 2.12 ns with slow passives, at the slow corner and at the fast crossings, and stays at 1.6 ns elsewhere. With that window the long 3 ps run of seed 2 compares 51.661 with 51.677 %. Comparator 2 decides later by the same amount, so every run at the slow corner is about 0.5 ns longer. The slow corner took 209.1 s of CPU against 179.2 s in the last sign-off run before the fix.

## Operating points at slow transistors and -20 C

With the band fixed, the slow crossings at -20 C stopped on a deck of seed 1 (code 12 at 0.665 V, code 15 at 0.735 V) that found no operating point with source stepping, nor on the bench's retry with gmin stepping. ngspice named comparator 2's output latch (`q2`) as singular. Hand runs of both decks found the operating point at 1 GOhm on every node in place of 10 GOhm, with either stepping.

Fix: a deck that fails both steppings is run once more at 1 GOhm, and the bench prints `shunt_reruns`. That shunt moves the detector levels and the floating gates of comparator 2 by some 20 uV over a run, far inside the bench's 0.5 mV start tolerance.

## Figures after the fix

From signoff sim of the `dcc` bench at each crossing and at the sign-off corners, schematic, with `GIGA_JOBS=2` and the bench of commit be6716e. `duty_pct` is the duty after trim farthest from 50 % over eight seeds, and `pretrim_error_pct` the error at code 16 farthest from zero.

| Corner | Band, idac (uA) | duty_pct | pretrim_error_pct | gmin, shunt reruns | cpu_s |
|---|---|---|---|---|---|
| fast, 0.665 V, -20 C | 2, 71.50 | 42.524 | 2.577 | 0, 0 | 204.9 |
| fast, 0.665 V, 110 C | 2, 70.55 | 41.809 | 2.987 | 0, 0 | 210.2 |
| fast, 0.735 V, -20 C | 4, 70.88 | 43.229 | 2.386 | 1, 0 | 219.8 |
| fast, 0.735 V, 110 C | 3, 67.32 | 42.485 | 2.860 | 0, 0 | 207.6 |
| slow, 0.665 V, -20 C | 1, 40.40 | 49.107 | 3.829 | 6, 2 | 180.4 |
| slow, 0.665 V, 110 C | 3, 23.23 | 49.083 | 4.175 | 0, 0 | 181.9 |
| slow, 0.735 V, -20 C | 3, 42.94 | 49.505 | 3.064 | 5, 1 | 189.8 |
| slow, 0.735 V, 110 C | 4, 30.85 | 49.449 | 3.505 | 5, 0 | 209.9 |
| typical | 3, 58.39 | 49.028 | 2.837 | 1, 0 | 170.6 |
| slow | 4, 63.30 | 48.945 | 4.147 | 0, 0 | 209.1 |
| fast | 2, 69.53 | 49.234 | 2.426 | 0, 0 | 158.5 |

The slow crossings meet the specification's limits of 48 to 52 % with at least 1.08 % to spare, and the slow crossing at 0.735 V and 110 C gives the same 49.449 % as in the first crossing run. The sign-off corners hold. Typical and fast give the figures of the last sign-off run before the fix, and the slow corner moved from 48.944 to 48.945 % with its later window.

## Design miss at the fast crossings

All four fast crossings miss the specification's `duty_after_trim`, from 41.809 to 43.229 %. The miss is seed 8 in every case. Its search ends at code 0 because comparator 2 answers 1 (duty high) on every step, at settled detector differences from -6 to -13 mV at code 16 down to -80 to -92 mV at code 1. The other seven seeds end between 48.071 and 49.918 %. The lowest of them, seed 3 at 0.665 V and -20 C (48.071 %), also answered 1 at -10 and -15 mV.

The corrector is not the cause. The pre-trim errors of 2.4 to 3.0 % are well inside the trim range, and the codes that seed 8 stepped through moved its duty as they should (49.19 % at code 16, 42.51 % at code 1, at 0.665 V and 110 C).

The cause is comparator 2's gain. Hand runs of seed 8's last deck at each fast crossing show 12 to 26 mV across the input pairs of stages 3 and 4, and 13 to 53 mV across stage 2, at 0.735 V as at 0.665 V. At typical the same pairs have 39 to 78 mV. At 0.665 V and 110 C an 85 mV difference at the first-stage gates reaches the latch inputs as 0.6 mV, so seed 8's latch offset decides. On the same seed at typical, 2.5 mV at the gates gives 29 mV at the latch. The stage loads scale with `res_scale` while their tails carry mirrors of a fixed 10 uA, and the gates sit at `vb`, whose replica resistor also scales with `res_scale`. The `comparator` bench of the first crossing run found, at both fast crossings at 110 C, seeds whose decisions did not change over its whole search range, which fits.

We propose a fix in the comparator, not in the corrector: give stages 2 to 4 headroom at fast transistors with slow passives, by lower loads or by a lower `vb`. A hand run of seed 8's last deck at 0.665 V and 110 C with the loads of stages 2 to 4 at three quarters (14 kOhm in place of 18.7 kOhm, 21 kOhm in place of 28 kOhm) answered 0 at -92 mV, with 49 mV at the latch inputs. Lower loads also lower the gain at every corner, so the change needs the `comparator`, `dcc` and `loop` benches at the three corners and at the crossings. We did not make it here.
