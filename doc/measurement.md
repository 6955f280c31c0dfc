# Measurement definitions

The benches turn ngspice tables into their figures with the procedures in tcl/measure.tcl. Times are in seconds, and every procedure fails with an error on input it cannot measure (too few values, text, NaN or Inf, time that does not increase, edges out of order). It never returns zero in their place.

| procedure | returns |
|---|---|
| `edges times values level direction ?hysteresis?` | crossing times of `level`, `rise` or `fall`, interpolated between samples |
| `frequency edges` | mean frequency of same-direction edges |
| `duty rising falling` | mean over cycles of high time over that cycle's period, in percent |
| `phase_errors ref_edges fb_edges` | pairs {ref time, fb minus ref} for the nearest fb edge |
| `static_phase_error phase_error_pairs` | mean of the phase errors |
| `tie edges period` | time interval error of each edge, mean removed |
| `dj_pp edges period` | peak-to-peak of `tie` |
| `sample_levels times values at_times threshold` | 0 or 1 for each time, read above the threshold |
| `code_from_lines levels` | DAC code from row0..row3, col0..col7, lsb0..lsb4 |
| `locked phase_error_pairs codes window error_limit code_limit` | 1 or 0 |
| `mean`, `peak_to_peak`, `worst_abs` | helpers, `worst_abs` keeps the sign |

## Phase error and lock

A positive phase error means `fb` is late. Ref edges that lie more than half a ref period before the first `fb` edge or after the last one are skipped. Any other ref edge without an `fb` edge within half a period fails the run as a cycle slip.

`locked` takes the last `window` phase errors and codes. The loop uses a window of 32, a limit of 10 ps and 2 LSB around the median code of the window. The codes are read from the 17 decoder lines with `sample_levels` just before each rising ref edge.

## Reference alignment

`ref_alignment fb_edges error lag earliest period base_delay ratio` returns the ref delay, the start count and the time of the aligned ref edge that put a closed run's ref edge at an open run's `fb` edge minus `error`. The logic leaves the reset code at the first ref edge, so a closed run whose ref delay differs from the open run's by d sees every later `fb` edge moved by d (1 - ratio), where ratio is the ring's frequency at the reset code over that at the run's code. The procedure solves for that shift by fixed-point passes and takes the first `fb` edge at least one reference period after `earliest`.

## Block bench procedures

The block benches use further procedures from the same file: window means and time-weighted averages, crossings and edge counts, settling times, band overlap, DNL at the unary carries, the duty trim figures and values printed by ngspice. Their known-answer tests are in tests/bench_measure.test. The pfd bench still measures its pulse widths and skew inline.

## Duty trim search

The `dcc` bench takes its stimulus and its search arithmetic from tcl/trim.tcl, with known-answer tests in tests/trim.test.

| procedure | returns |
|---|---|
| `trim::fourier times values start period count harmonics` | mean, amplitudes and phases (degrees, as ngspice's SIN takes them) over whole periods from `start` |
| `trim::series_value`, `trim::series_error` | the series at a time, and its largest miss against a waveform over one period |
| `trim::waveform_difference` | largest difference of two periodic waveforms at equal phases |
| `trim::tested_code result bit`, `trim::kept_code code bit q2` | one step of the successive approximation: bit set, then cleared when q2 = 1 |
| `trim::decision times q read_time vdd` | q2 at the read time, which must lie in the outer fifth of the supply from then on |
| `trim::settled_level gate_mean charge resistance cycle` | settled mean of a detector capacitor, from its gate's mean and the charge that comparator 2 gives it in one reference cycle |
| `trim::modes`, `trim::sides` | common mode and difference of the two capacitors, and back |
| `trim::next_start`, `trim::updated_slope` | the start that clears a run's error, and the slope of error against start from two runs |
| `trim::accepted` | whether a run's decision stands for the settled detector |
| `trim::threshold`, `trim::start_shift`, `trim::interpolate`, `trim::predicted_level` | the first start of a step, from the seed's earlier runs and the nominal curve |
| `trim::farthest values center` | the value farthest from the center, with its sign |

A run's decision stands when its capacitors started within 0.2 mV of their settled difference and 2 mV of their settled common mode, or when the difference started on the far side of its settled value from the decision. Comparator 2 is monotonic in its input difference, so the settled detector would then have given the same decision.

## Jitter

The loop bench reads `dj_pp` only over ten transistor cycles started from the settling run's last state that pass `locked` over all their cycles, so no settling tail or walk enters it.

`tie` takes the ideal period as an argument (the ref period over N) and fits neither the period nor a trend. A settling tail therefore counts in full in `dj_pp`, and so does the drift from a wrong period. The phase of the ideal clock is set by the mean. Each edge is given the cycle index round((t - t0) / period), so a missing edge does not shift the rest, and two edges in one ideal cycle fail.

## Tests and cost

`tclsh tests/all.tcl` runs every tests/*.test in its own tclsh and ends with the line `tests: N passed, N failed`. A test listed in tests/misses (name, then a reason of three words or more) is printed as a listed miss and does not fail the run, but a listed miss that passes does.

On a synthetic waveform of one million points (tclsh 8.6.16 on this machine), `edges` took 2.5 s and `sample_levels` 1.7 s, most of it in the input checks. Reading 17 code lines from a long run costs about half a minute, which we accept.

## Static phase error

The `pfdcp` bench uses the procedures in tcl/static_phase.tcl, with known-answer tests in tests/static_phase.test.

| procedure | returns |
|---|---|
| `cycle_charges times current boundaries` | charge of a current between consecutive boundaries |
| `least_squares rows values` | fitted coefficients and the largest residual |
| `threshold inputs decisions` | the input halfway between the last 0 and the first 1, which must change once |
| `zero_skew skews charges other` | the skew at which the pump's charge curve cancels `other`, on the broken line through the points |
| `seed_figures cycles` | static phase error, the comparator's and the other taps' shares, and the comparator's threshold for one seed |
| `pump_setting settings output_hz reference_hz band` | the register block's pump setting for a mode and band, from the pump table's 24 settings |
| `lock_code codes frequencies target` | code at which a band reaches the target frequency |
| `worst_seed values` | seed and value of largest size |

## Comparator offset, charge and noise

tcl/comparator.tcl writes the decks of the `comparator` testbench and measures their results. The model bench can call the same procedures.

| procedure | returns |
|---|---|
| `lsb vdac_low vdac_high` | one DAC step, the span over 1023 codes |
| `steps first last ratio` | search steps, each `ratio` times the one before |
| `schedule steps` | decision times and steps, the first decision only settling |
| `offset_bracket inputs decisions` | the highest input decided 0, the lowest decided 1, their middle and width |
| `decisions table schedule vdd` | each decision's input difference, decision, clk-to-q delay and charge into `inp` |
| `search_result decisions` | the bracket and the mean charge of the last three cycles |
| `cds_power freqs density dt` | power of a noise density with the weight 2 sin²(π f dt) |
| `noise_parts dir` | input-referred noise powers of the chain and of each storage pair, the gain to the latch input and the switched input capacitance |
| `searches dir jobs lsb steps wide ?extra?` | runs and evaluates a batch of seeded searches |

An offset bracket fails when every decision agrees or when an input decided 0 lies above one decided 1, so a search never returns a bound in place of an offset. The charge window of a decision runs from 0.2 ns after the previous falling edge to 0.2 ns after its own, one full period. The weight of `cds_power` is 1 on average, so white noise counts once per sample, and it removes noise that changes slowly between the stored sample and the decision 2 ns later. Their known-answer tests are in tests/comparator.test.
