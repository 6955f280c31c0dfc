# DAC testbench: lost operating points at fast and a short wake window at slow

## What was seen

With `ib_vco` steered on the DAC's branch (see "Bias block: ib_vco back on the DAC's branch"), the `dac` testbench stopped at two corners.

- Fast: seed 4's staircase deck found no operating point. Direct Newton, dynamic and true gmin stepping, source stepping and the transient operating point all failed, and the last message was "trouble with node iref". The standby deck had failed the same way in the earlier scratch runs.
- Slow: every deck ran, but the bench stopped with "the waveform has not settled by the end of the run" in the standby figures.

## Cause at fast

We copied seed 4's deck from a `signoff sim` run at fast, replaced its transient with `op` and ran each copy in its own ngspice process.

| Deck | Result | CPU (s) |
|---|---|---|
| As the testbench wrote it | every method fails | 230 |
| Without the bias block's nodesets | every method fails | 232 |
| Default sparse solver in place of KLU | every method fails | 178 |
| 1 TΩ on every node (`rshunt=1e12`) | direct Newton | 0.3 |
| 10 TΩ and 0.1 TΩ on every node | direct Newton | 0.2 |
| 100 TΩ on every node | every method fails | 239 |
| 1 TΩ from `pulldown` to vss in each unary cell, nothing else | dynamic gmin stepping | 8.9 |
| 1 TΩ on each of the 31 nodes of the bias block, nothing else | every method fails | 183 |

Between the 0.1, 1 and 10 TΩ solutions no node of the bias block, `iref`, `ib` or `ring_ib` moved by more than 1 µV. The nodes that moved most were the 31 `pulldown` nodes of the unary cells, by up to 15.5 mV (`xunary_2_0`, 13.3 mV of it between 0.1 and 1 TΩ). Every other node moved by 20 µV at most.

`pulldown` is the stack node between the cell's row and column nmos, two 1-fin lvt devices in series in the gate that decodes the cell. Wherever the column line is low, the node is held by subthreshold currents alone: the column device's leakage, and the row device either off or passing a high level in weak inversion. At ff and -20 °C that is tens of picosiemens (1 pA of shunt current moved it by 13 mV). Newton loses the deck on that near-singular node, and the message names `iref` only because its step was largest when the run gave up. The six devices that the steered cell adds shift every later device's mismatch draw, so seed 4 became a different die, and the marginal start fell over on it. The bias block is not the cause.

## Cause at slow

`ib_vco` comes back within 1 % of its current 5.75 ns after the sleep pin falls at slow, because `ring_ib` restarts from 0 V (4.9 ns at typical). The sleep source held the step to 50 ps for 5 ns after the wake edge, and after that the step doubled each point (5.04, 5.07, 5.11, 5.21, 5.40, 5.79, 6.56, 8.10 ns and on). The settling check asks for ten samples after the last one outside the band, and the tenth from the end was at 5.04 ns.

## Fix

- Every deck of the testbench now carries `.option rshunt=1e12`. This is a factor of ten inside the largest shunt that converged, and draws 0.3 pA from a node at 0.3 V. The earlier 1 GΩ shunt that moved the carry DNL by 0.25 LSB (see "DAC testbench: operating points that do not converge") drew a thousand times more.
- The sleep source carries its 50 ps corners for 10 ns after the wake edge instead of 5 ns.

The DAC cell is unchanged. We did not rerun the standby deck at fast without the shunt.

## Figures after the fix

From the schematic, `signoff sim signoff/giga_retain.toml dac --corner NAME` on the testbench and cells of commit 53942ac, eight seeds for the DNL, with `GIGA_JOBS=2`.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| dnl_lsb | 1.0360 | 0.9252 | 1.2359 |
| lsb_mv | 0.22229 | 0.23908 | 0.19550 |
| standby_vf_lsb | +0.3048 | +0.1353 | +0.6490 |
| standby_vf_end_lsb | 0 | +0.0007 | -0.0012 |
| sleep_ib_dac_peak_pct | +2.735 | +2.558 | +2.925 |
| sleep_off_na | 1.4799 | 43.45 | 0.1105 |
| sleep_entry_ns | 0.872 | 0.870 | 0.582 |
| sleep_exit_ns | 4.869 | 5.752 | 3.921 |
| standby_ua | 195.18 | 205.47 | 197.44 |
| awake_ua | 359.74 | 362.22 | 367.42 |
| cpu_s | 231.2 | 298.8 | 302.4 |

At fast the nominal and standby decks and seed 6 converged by dynamic gmin stepping, and the other seeds by direct Newton. At typical the figures agree with the run without the shunt on the same cell (DNL 1.0359 LSB, `standby_vf_lsb` +0.3048, `sleep_off_na` 1.4812), so the shunt moves them by less than 0.001 LSB.
