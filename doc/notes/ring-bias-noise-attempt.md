# Ring bias noise: a filtered copy of ib for the base and band mirrors

## What was seen

The `model` bench at typical on commit 299622a gave 22.57 ps rms of random jitter in the worst mode (N = 12) against the row's 5 ps. The figures below come from the model, fitted to the schematic's block measurements, run with `signoff sim signoff/giga_retain.toml model --corner typical` and two ngspice runs at a time.

| Share (ps rms) | Commit 299622a |
|---|---|
| ring stages | 9.94 |
| bias path into the ring's tails | 19.99 |
| comparator, through the tracker | 3.28 |
| pump | 0.47 |
| total | 22.57 |

The same run gave 3.832 MHz of bandwidth, 59.12° of phase margin and 0.960 µs of relock.

## Cause

We reran the bench's own bias-path deck (band 3, code 512, `.noise` of the ring's tail bias line) with the contribution of every device kept. Each device's spectrum was weighted as the model weights the bias path, by 1/f² and the loop's error transfer of N = 12 from the run's parameter file, and integrated from 10 kHz to 100 MHz. To split the bias block's reference side between the two paths, two more scratch decks fed either the replica's `ib` or the DAC's `ib_dac` from a noiseless source of the same current.

| Device | At 1 MHz (nV/√Hz) | At 10 MHz (nV/√Hz) |
|---|---|---|
| bias block `Nsource_reference` | 11.41 | 9.34 |
| bias block `Nsource_vco` | 9.01 | 8.93 |
| bias block `Nreference_copy` | 7.68 | 6.30 |
| bias block `Nreference` | 7.47 | 6.13 |
| replica `Nsum` | 6.15 | 5.80 |
| replica `Rib` | 5.46 | 5.43 |
| replica `Rbase` | 3.17 | 3.17 |
| replica `Rfine` | 2.49 | 2.49 |
| replica `Rband1` | 2.36 | 2.36 |
| replica `Nib_diode` | 1.92 | 1.91 |
| whole line | 20.92 | 18.54 |

| Group | Share of the weighted noise power |
|---|---|
| reference side, reaching the ring through `ib_vco` | 50.9 % |
| `ib_vco` copy (`Nsource_vco`, `Ncascode_vco`, `Nvco_pass`) | 20.6 % |
| replica `ib` diode (`Nib_diode`, `Rib`) | 8.5 % |
| replica base and band legs, with their resistors | 5.3 % |
| replica summing diode `Nsum` | 9.0 % |
| code path (reference side through `ib_dac`, DAC, `Nidac_diode`, `Nfine` and their resistors) | 5.7 % |

About 80 % of the bias path's noise therefore rides on the static line `ib`, the 10 µA that the bias block sends to the replica and that sets the base current and the band steps. Only 5.7 % comes through the code path. The noise is flat from about 100 kHz to 30 MHz, which is where the loop's error transfer lets it through.

## Attempt

On a branch of its own, the base and band mirrors in the replica bias took their gates from `ib_filtered`, an RC-filtered copy of `ib`. `ib` itself, the diode and `Namp_tail` were unchanged, and the code path from `idac` through `Nfine` had no new pole. The cell was not taken into the main line, for the start-up and long-standby costs below, so `cells/replica_bias.sch` is still the cell before this attempt.

| Device | Value | Reason |
|---|---|---|
| `Rib_filter` | 1 MΩ | with `Cib_filter` a 16 kHz corner, far below the loop's 3.8 MHz |
| `Cib_filter` | 10 pF | large enough that the resistor's own noise stays below the loop's band |
| `Nib_hold` | nmos rvt, 80 nm, 2 fins | opens under `pd` so that `ib_filtered` keeps its voltage while `ib` is shorted |
| `Nawake_up`, `Nawake_down` | 1 fin each | `awake` for the two switches |
| `Nsink_enable` | nmos lvt, 20 nm, 32 fins | cuts the drains of `Nbase` and the band legs from `tail_bias` under `pd` |

In the core the cell's `pd` pin is the logic's `sleep`, which is also high during a power-down. The hold switch sits between the resistor and the capacitor. Without `Nsink_enable` the held gates kept the base and band legs on in standby, and a scratch standby deck then drew 536 µA through the ring's tails while asleep. With it the tails carry the same leakage as before (10.9 µA against 11.3 µA in that deck). In a scratch operating point at typical without the benches' shunts, `Nsink_enable` drops 6 mV and `ib_filtered` sits 12 µV below `ib`.

## Figures of the attempt

Schematic, `signoff sim signoff/giga_retain.toml BENCH --corner typical` on commit 3443358, with two ngspice runs at a time.

| Figure | `model`, commit 299622a | `model`, commit 3443358 |
|---|---|---|
| random_jitter_ps | 22.571 | 21.950 |
| rj_ring_ps | 9.936 | 9.007 |
| rj_dac_ps (bias path) | 19.994 | 19.737 |
| rj_comparator_ps | 3.278 | 3.306 |
| rj_pump_ps | 0.469 | 0.469 |
| bandwidth_mhz | 3.832 | 3.819 |
| phase_margin_deg | 59.12 | 59.14 |
| relock_us | 0.960 | 1.008 |
| lock_vf_mv | 360.00 | 367.90 |
| cpu_s | 356.9 | 363.2 |

The bias line's spectrum fell by 2.2 times from 1 MHz up, as the scratch decks had predicted, but the bench's bias-path share hardly moved. The bench fits the spectrum from 1 kHz to 1 GHz with white plus 1/f noise, weighted so that every decade counts alike. The line rolls off above 100 MHz, and that end pulls the fitted white level down.

| Frequency | Commit 299622a, spectrum | Commit 299622a, fit | Commit 3443358, spectrum | Commit 3443358, fit |
|---|---|---|---|---|
| 100 kHz | 22.64 | 12.45 | 14.67 | 14.86 |
| 1 MHz | 20.92 | 7.75 | 9.52 | 7.94 |
| 10 MHz | 18.54 | 7.12 | 8.25 | 6.88 |
| 1 GHz | 4.81 | 7.04 | 4.58 | 6.75 |

Line noise in nV/√Hz, from the spectrum that each run printed. The fit was 2.7 times below the spectrum at 1 MHz before the change and 1.2 times below after it. We integrated the printed spectra themselves with the model's weighting (scratch, from each run's parameter file and spectrum, no change to the bench), and got these bias-path shares for N = 12.

| Bias-path share, N = 12 (ps rms) | Commit 299622a | Commit 3443358 |
|---|---|---|
| model bench, fitted | 19.99 | 19.74 |
| same weighting, spectrum as printed | 53.66 | 24.09 |

So the bench understates the bias path before and after the change, and the change removes about 55 % of it in rms (80 % in power). With the spectrum as printed in place of the fit, the total would be near 55 ps before and 26 ps after, still far above the row. The row stays open. The best bench figure of this attempt is 21.95 ps rms at typical.

The ring's share moved from 9.94 to 9.01 ps although the ring stages were not touched. In both benches every node carries a 1 GΩ shunt (`rshunt=1e9`). The shunts' current through `Rib_filter` and `Nib_hold` sets `ib_filtered` 1.2 mV below `ib` (scratch operating point of the bias-path deck with the shunts, against 12 µV without them). The ring then runs a little slower, the lock point moves (`lock_vf_mv` 360.0 to 367.9, `code_n12` 710.7 to 745.7), and the ring's impulse sensitivity and noise are taken at the new point. We have not traced the ring's share further.

The `vco` bench on commit 3443358 (244.1 s of CPU) gave 1.6178 to 5.4599 GHz with 34.53 % overlap, all 24 points oscillating and bands in order on every seed. "Bias block: ib_vco back on the DAC's branch" gives 1.6311 to 5.4981 GHz, 33.84 % and 19.95 % for the cell before this change.

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Least overlap (%) | 20.78 | 38.28 | 31.57 | 51.12 | 36.07 | 24.16 | 24.02 | 33.68 |

`overlap_seeds_pct` is 20.78 % against the row's 10 %. The range still covers 3.0 to 4.0 GHz with margin. The top fell by 0.7 %, partly from the shunt's offset above.

## Cost

- Loop. The code path carries no new pole. Phase margin moved from 59.12° to 59.14° and bandwidth from 3.832 to 3.819 MHz.
- Wake from standby. The model does not follow the bias line through a standby, so we ran scratch transients of the bias block, the DAC and the replica bias with the ring's four tails as a 384-fin pmos, at code 512, band 3, with 5 µs of `sleep` and 1 TΩ shunts. The mirrors' gates no longer collapse, so the ring's tail current returns faster than before (table below). At entry `ib_filtered` steps down by 0.58 mV through the mirrors' gate-drain capacitance and comes back at exit.
- Long standby. In sleep `ib_filtered` droops with the leakage of `Nib_hold` and the mirrors' gates, 3.5 µV/µs at typical and 10.7 µV/µs at slow in the transients. The ring's tail current moves by 0.58 % per mV of `ib_filtered` (scratch operating point, typical). If the droop stays linear, 1 ms of standby would leave the tail current about 2 % low at typical and 6 % low at slow, recovering with the filter's 10 µs. Relock after such a standby is not measured.
- Start-up. From an empty capacitor the ring's tail current was within 1 % 51.9 µs and within 0.1 % 70.9 µs after the bias came up (scratch, typical). This holds after reset and after a power-down long enough to drain `Cib_filter`. The logic's SETTLE wait after a power-down is 1,024 cycles by default (4.1 µs), and its 12-bit timer stops at 4,095 cycles (16.4 µs), so a band search after a long power-down would run on a rising ring bias.
- Power. No static current is added. The scratch standby deck drew 1050.4 µA awake and 206.0 µA asleep at typical, against 1050.7 and 206.5 µA with the previous cell.
- Area. 10 pF and 1 MΩ, plus four FinFETs (27 in the cell in all).

| Scratch transient, 5 µs of sleep | Typical, before | Typical, after | Slow, before | Slow, after |
|---|---|---|---|---|
| tail current 5 ns after exit | -2.58 % | -0.023 % | -3.17 % | -0.034 % |
| within 1 % from (ns after exit) | 6.5 | 1.1 | 7.0 | 1.3 |
| within 0.1 % from (ns after exit) | 10.2 | 1.5 | 10.8 | 2.2 |

## Open points

- The bench's white plus 1/f fit of the bias line understates the share by 2.7 times at typical before this change. A fit over the loop's band only, or integrating the printed spectrum, would follow the line. This is a change to the model bench and is left to a change of its own.
- What remains of the bias path is the summing diode `Nsum` (45 % of the remaining power), the degeneration resistors of the base and band legs (`Rbase`, `Rband1`, `Rband0`, 23 %) and the code path (28 %). The first two need a higher current level in the summing mirror or larger degeneration drops.
- The ring stages alone give 9.0 to 9.9 ps, so the row cannot be met from the bias path alone.
- Start-up and long standby need a faster charge of `Cib_filter`, for instance a switch across `Rib_filter` during SETTLE, or a wait of about 52 µs before the band search.

## Outcome

The filtered cell stays off the main line, because a band search after reset or a long power-down would run on a ring bias that is still rising for about 50 µs. The row stays open with the attempt recorded. The bench's fit of the bias line was then limited to the jitter band, 10 kHz to 100 MHz, so that the model's bias-path share follows the spectrum that the bench measures (see the results table of the README for the figures of that bench).
