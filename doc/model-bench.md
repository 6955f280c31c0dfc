# Block measurements for the model

The `model` bench measures every block that the phase-domain model needs at one corner, on the corner's schematic netlists, writes the parameter file `model_parameters.json` into its run folder and runs the model's report on it. The bench prints its own measurements first and then relays the model's figures. Each measurement is a small deck of its own, and the decks run side by side through one job queue, at most `GIGA_JOBS` at a time. A deck that fails, a table or printed value that is missing or garbled, and a model that exits non-zero all fail the bench.

The `loop` bench runs the cheap part of the same decks in a second process beside its transistor runs (`tclsh benches/model.tcl --for-loop`). It takes the ring gain of its own band from its own gain fit, searches the tracking comparator without mismatch, runs no kick or noise decks but the comparator's, and writes the noise entries of its parameter file as zero, which is right only for the comparison with its noiseless settling run, whose blocks carry no mismatch either.

## Decks

Every logic line reaches its block through a kit buffer, every deck starts from the corner's header and cell netlist, and the bias block feeds the block under test unless the table says otherwise.

| Parameter | Deck | How it is read |
|---|---|---|
| ring gain, 8 bands | the vco bench's deck (`tcl/ringdeck.tcl`): DAC, ring with replica bias, CML-to-CMOS buffer and its loads, one transient a code | mean frequency of the buffer output after a 1 ns start, at codes 0, 512 and 1023; the loop's band over three cycles at 36 steps a cycle, the others over two and a half at 42, because at 25 band 0 at the fast corner stopped with "timestep too small" at the bias block's `iref` while the ring started |
| DAC | the same circuit at codes 0, 1023 and 512, operating points, with a 0 V source in front of the ring's replica bias | `vdac` and `idac` at each code |
| DAC settling, ref to DAC line | the co-simulated logic leaving its reset code 512 for the preset 511 at the first ref edge, the DAC on its lines | ref edge to the last DAC line of that step, then `vdac` to within 0.1 of the step |
| DAC step to ring | the ring deck at code 512, `col0` rising to give 544 | time from `col0` until the ring's period has made half its change |
| pump | pump, buffer and bias with `vf` held, DC sweeps of `vf` for each setting with UP, DN or neither on | current at the `vf` where the loop locks (`vdac` at the target's code in the loop's band) |
| filter | none | R, C1 and C2 read from `loop_filter` in the cell netlist, with the corner's scales and the wire load |
| PFD reset | PFD with the pump's switch gates, ref and fb from one source through two kit buffers | the shorter of the UP and DN pulses |
| comparators | the comparator bench's offset search (`tcl/comparator.tcl`) over mismatch seeds 1 to 8 at the `vf` where the loop locks | offset from the search's bracket, taken with its sign as the model adds it to `vf - vdac`; switched capacitance (`sample_f`) and gain from the comparator's noise decks. Comparator 2 takes the same offsets, because it is the same cell with the same seeds and the comparator bench finds the offset changing little with common mode |
| hold switch | the switch alone, closed, 10 mV across it | resistance |
| divider | divider at the output frequency from a kit buffer, the PFD's fb input as load | fb edge after the last clock edge |
| duty | corrector from a 50 % clock through a kit buffer, 20 fF and the detector, trim stepped through all 32 codes | duty of each code's second cycle; detector levels from the operating point; detector time constant from the netlist |

## Noise

ngspice devices are silent in transient, so every noise entry is an estimate from simulated sensitivities and the devices' `.noise`. The noise decks run with the sparse solver, because KLU breaks `.noise`.

- Ring phase noise. One transient at the loop's band and code 512 kicks the first stage's plus output with 0.12 fC (10 µA for 12 ps) every three cycles, stepping one twentieth of a cycle per kick. The phase shift of each kick is read from the crossings of all four stages against the period of a clean window before the kicks, which gives the impulse sensitivity h(x) in rad/C. Two kicks of 0.12 and 0.24 fC at the same phase, 0.4 of a cycle after the crossing where the sensitivity changes slowly, check that the response is linear. The noise current into that output at 16 bias points of the cycle comes from `.noise` of one stage with every terminal held by a noiseless source at the transient's value. Then S_phi(f) = 8 <h² w> / (4π² f²) + 8 <h √k>² / (4π² f³), one-sided, for eight ring nodes whose noise current at phase x is w(x) + k(x)/f.
- Bias path. `.noise` of the ring's tail bias line at code 512 holds the noise of the bias block, the DAC copy, the band legs and the replica's summing mirror. It is turned into frequency noise by the ring's frequency change per volt on that line, from the band's frequencies at codes 0 and 1023 and the line's voltage at those codes, and fitted as white plus 1/f over the jitter band alone, 10 kHz to 100 MHz. Fitted from 1 kHz to 1 GHz, the line's roll-off above 100 MHz pulled the white level 2.7 times below the spectrum at 1 MHz (note on the ring bias noise attempt). The noise of the replica amplifier on `load_bias` is not counted.
- Pump. `.noise` of the current into `vf`, held by a source and read through a 1 V/A transresistance, with UP on and then DN on at the pump setting of the loop, fitted over the jitter band as the bias path is. The entry is the mean of the two.
- Comparator. `noise_v_rms` is the comparator bench's estimate: `.noise` of the chain at the decision and of each storage pair, referred to the input (its design note describes it). The noise decks lose their operating point at some common modes (269.5 mV at typical, where 269.0 and 270.5 mV converge), so the bench moves the common mode by 1 mV after a failure and prints the one used (`comparator_noise_common_mv`).
- Reference. The reference is an ideal source in every bench, and the PFD's own noise is not estimated, so `reference_jitter_s` is zero.

## Phase-step comparison

The loop bench writes its settling run from the 40 ps step as `settle_trace.txt` in its run folder, in the form that the model's document gives under "Transistor trace": a first line naming the run and commit, ten header lines (start error, code, band, N, pump setting, gear, `vf`, `vf - vdac`, and the ring's frequency and gain at the start code), then the phase error and code of each reference cycle. The model starts from the same code and from its own `vdac` plus the run's `vf - vdac`, with the ring on the run's straight line, runs noiselessly with the block measurements, and compares cycle by cycle. `step_error_pct` is the largest difference of phase error as a percentage of the step, and `step_code_error_lsb` the largest difference of code. The bench prints `vdac` and `idac` at codes 0, 512 and 1023 (`vdac_mv_C`, `idac_ua_C`) and the bow of each at code 512 against the straight line through codes 0 and 1023, in that copy's mean LSB (`vdac_bow_lsb`, `idac_bow_lsb`). `make loop-trace CORNER=...` copies the newest trace into `model/traces/`, and `make model` compares with the newest trace in `build/` or else the committed one. A trace of the older one-column form is no longer read, and `make model` then prints `step_error_pct: none` with the reason.

## Results

The model bench ran at each corner through `signoff sim` on the schematic netlists, at commit 0b74667 (slow) and bcadfe8 (typical and fast), with two ngspice runs at a time or one. The first four rows are the model's, from the block measurements below them. Random jitter is the model's estimate from `.noise` and the impulse sensitivity.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| bandwidth, worst mode (MHz) | 4.04 | 2.33 | 3.66 |
| phase margin, worst mode (deg) | 60.0 | 62.6 | 49.0 |
| random jitter, worst mode (ps rms) | 59.3 | 41.5 | 52.7 |
| relock (µs) | 0.57 | 0.92 | 0.53 |
| jitter shares: ring, bias path, comparator, pump (ps rms) | 9.0, 58.5, 3.0, 0.9 | 11.2, 39.8, 2.6, 0.9 | 6.8, 52.2, 3.0, 0.8 |
| ring stages' L(1 MHz) at the loop's band and code 512 (dBc/Hz) | -74.6 | -72.0 | -80.5 |
| kick linearity, 0.24 against 0.12 fC (%) | 0.8 | -1.8 | 6.6 |
| `vdac` at codes 0 and 1023 (mV) | 196.3, 424.8 | 231.6, 477.0 | 172.3, 373.3 |
| `vf` where the loop locks (mV) | 269.0 | 322.4 | 294.5 |
| pump setting 1, mismatch (µA, %) | 25.78, -0.001 | 26.27, -0.006 | 26.50, -0.001 |
| filter R, C1, C2 (kOhm, pF, pF) | 5.40, 36.0, 0.370 | 6.21, 41.4, 0.426 | 4.59, 30.6, 0.315 |
| PFD reset pulse (ps) | 42.6 | 57.0 | 33.3 |
| tracking comparator offset, gain, `sample_f` (mV, -, fF) | 0.03, 4.19, 11.3 | 0.03, 3.70, 12.7 | 0.03, 4.63, 9.9 |
| comparator noise, kT/C estimate (µV rms) | 153 | 183 | 138 |
| ref to DAC line, DAC settling, DAC step to ring (ps) | 31, 364, 724 | 37, 335, 1108 | 30, 321, 356 |
| divider latency (ps) | 42.1 | 54.3 | 33.7 |
| hold switch (kOhm) | 10.5 | 15.7 | 6.2 |
| duty at trim 0 and 31 (%) | 42.5, 58.0 | 39.3, 62.6 | 44.1, 56.0 |
| bench CPU (s) | 724 | 775 | 764 |

The random jitter misses the specification's 5 ps at every corner, mostly through the bias path into the ring (note on the random jitter estimate). The CPU stays under the plan's 15 minutes a corner and above its aim of 10, measured with the machine's eight cores shared with other benches. With the filter fault of `tests/faults/model_filter_c1.patch` applied to a copy, the typical corner gave a bandwidth of 8.47 MHz and a phase margin of 13.3°, so both rows fail.

The DAC's three codes were first printed by the bench with the parameter file's new DAC entries on top of commit 23ba363 (the DAC deck itself unchanged), run on the schematic at each corner with two ngspice jobs. The compare copy bows by 19.1 LSB at typical, 54.1 at slow and 12.8 at fast, and the ring copy by 5.7, 10.5 and 4.6 LSB.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| `vdac` at codes 0, 512 and 1023 (mV) | 195.55, 313.85, 423.43 | 230.53, 366.06, 475.44 | 171.80, 274.63, 372.27 |
| `idac` at codes 0, 512 and 1023 (µA) | 31.08, 50.77, 69.99 | 32.25, 52.42, 71.73 | 31.78, 51.78, 71.38 |
| `vdac_bow_lsb`, `idac_bow_lsb` | 19.11, 5.65 | 54.11, 10.48 | 12.75, 4.55 |
