# Phase-domain model

The model follows the loop one reference cycle at a time. The analog side (`model/plant.py`) integrates the pump, filter, comparator, DAC, ring, divider, hold switch and duty corrector exactly between the events of a cycle, `model/tracker.py` mirrors the logic's `tracking_counter`, and `model/standby.py` mirrors the standby exit of `standby_ctrl`. A linear model of the same loop (`model/loop.py`) gives bandwidth and phase margin, and the report (`python -m model report`) adds random jitter, relock, settling, the duty loop and the comparison with a transistor settling run. Everything is Python with NumPy and SciPy, and every run uses fixed seeds, so the report prints the same figures each time.

Phase is the `fb` edge time minus the `ref` edge time, in seconds, so a positive error means `fb` is late. The sign chain is the architecture's: `fb` late, UP, `vf` rises, q = 1, the code counts up and the ring speeds up.

## Plant

`Plant(parameters, seed=1, vf=0.0, noise=True, phase_error=0.0, restart_phase=0.0)` takes a parameter dict (below) and `cycle(controls)` runs one reference cycle from the rising edge. `noise` is True, False or a set of sources (`comparator`, `ring`). `phase_error` places the first `fb` edge relative to the first rising edge, and `restart_phase` is the ring's phase, in cycles, when it restarts after sleep.

| Control | Range | Meaning |
|---|---|---|
| code | 0 to 1023 | DAC code registered on this edge |
| band | 0 to 7 | ring band |
| icp | 0 to 3 | pump setting, an index into `pump.icp_a` |
| sel | 0 to 2 | N = 12, 14, 16 |
| hold | 0, 1 | hold switch closed between `vdac` and `vf` |
| sleep | 0, 1 | pump, PFD, comparators, ring and divider off, DAC on |
| pd | 0, 1 | everything off, `vdac` at 0 V |
| pfd_en | 0, 1 | PFD enabled (raised by the logic on the falling edge before) |
| div_rst | 0, 1 | divider held, no `fb` |
| az_en | 0, 1 | auto-zero, which also swings the sampling capacitor |
| trim | 0 to 31 | duty trim |

| Outcome | Meaning |
|---|---|
| q1 | tracking comparator, latched at this cycle's falling edge, held while asleep |
| q2 | comparator 2 on the duty detector, same timing |
| fb_edges_s | `fb` rising edges in [0, tref) after this cycle's rising edge |
| phase_error_s | nearest `fb` edge to this rising edge within half a period, None while `fb` is stopped |
| vf_v, vf_sampled_v | `vf` at the end of the cycle and at the decision |
| vdac_v | `vdac` of this cycle's code |
| ring_hz | ring frequency, 0 while asleep |
| duty_pct | output duty, None while the ring is stopped |

Each cycle is a list of events: the rising edge, the `fb` edges, the `vdac` step, the decision at ts and the PFD reset, which is scheduled `pfd.reset_s` after the later of the two edges. Between events the pump current is constant and the filter is solved in closed form.

- Pump: I_up = Icp (1 + m/2) while UP is set and I_dn = Icp (1 - m/2) while DN is set, with m = `pump.up_dn_mismatch`. A phase error θ therefore delivers Icp θ plus the reset pulse on both branches. The leak `pump.vf_leak_a` flows into `vf` at all times.
- Filter: with Q = C1 v1 + C2 vf and d = vf - v1, Q(t) = Q0 + I t and d(t) = d0 e^(-t/τ) + (I τ / C2)(1 - e^(-t/τ)), where τ = R C1 C2 / (C1 + C2). With `hold` closed the two-state system with `hold.r_ohm` to `vdac` is solved through its eigenvectors.
- Comparator: q1 = 1 when vf(ts) - vdac + offset + n > 0, where n is drawn from numpy's `default_rng(seed)` with `comparator.noise_v_rms`. While `az_en` is set, the sampling capacitor moves `sample_f (vdac - vf)` onto `vf` at each rising edge (design review, case R12).
- DAC and ring: the code registered on the rising edge moves `vdac` at t_v = ref_to_dac + settle/2 and the ring at t_v + dac_to_ring. `vdac` lies on the parabola through its measured values at codes 0, 512 and 1023. The compare copy loses output resistance as `vdac` rises, so its LSB falls smoothly over the range (0.24 to 0.20 mV at typical, note 'DAC: segmented current-steering array'). Against the `dacsweep` bench's 75 codes the parabola misses by at most 1.4 LSB at typical and 6.8 LSB at slow, while two straight segments miss by up to a third of the bow (note 'Phase-step comparison started the model away from its own DAC'). The ring frequency is linear in code between the measured codes 0, 512 and 1023 of the band, and these already hold the bow of the ring copy `idac`, so `idac` is carried for the figures only.
- Divider: `fb` rises every N ring edges, `delays.divider_s` after the ring edge. While `div_rst` is set there is no `fb`. The release reaches the divider `ref_to_dac` after the rising edge, and the first `fb` edge follows the `first_fb_cycles`-th ring edge after it. A ring edge that comes less than `divider_release_s` after the release is not counted.
- Sleep: the ring stops `ref_to_dac` after the edge and restarts `delays.ring_start_s` after the wake edge, at `restart_phase`. The pump and PFD are off and both comparators hold their outputs. With `pd` also `vdac` is 0 V, so a closed hold switch drains `vf`.
- Ring noise (source `ring`): the white part of the free-running phase noise, as a random walk of a_w tref / 2 ring cycles squared per reference cycle, with a_w scaled to the ring's frequency as f².
- Duty: duty = `duty_pct_by_trim[trim]` plus the seed's `duty.offset_pct`. The detector follows `detector_v_per_pct` (duty - `detector_zero_pct`) with `detector_tau_s`, and q2 = 1 when that voltage plus `comparator2_offset_v` and noise is above zero, that is when the duty lies above the detector's zero of about 50 %.

Every value that varies by mismatch seed (`comparator.offset_v`, and `duty.comparator2_offset_v` and `duty.offset_pct` when given as lists) is taken for the plant's seed, and a seed with no entry is refused.

## Linear loop

With z = exp(j 2π f tref), the functions of `model/loop.py` use the architecture's symbols.

| Function | Transfer |
|---|---|
| `pump` | Icp, charge per second of phase error |
| `sampled_filter` | H(z) = 1 / ((C1 + C2)(1 - z⁻¹)) + C1 / (C2 (C1 + C2)) · e^(-ts/τ) / (1 - e^(-tref/τ) z⁻¹) |
| `tracker` | 1, the code follows the sampled `vf` one LSB a cycle |
| `oscillator` | -K tref² / N · ((1 - δ) + δ z⁻¹) / (z (z - 1)), with δ = (ref_to_dac + settle/2 + dac_to_ring) / tref |
| `open_loop` | L = -pump · sampled_filter · tracker · oscillator |
| `closed_loop` | T = L / (1 + L), reference to output |
| `error_transfer` | E = 1 / (1 + L), ring noise to output |

K is the ring's gain per LSB at the operating code divided by the slope of `vdac` at that code, in Hz per volt. The charge of a pulse lands on C2 and leaks into C1. The ring sees only what is left on C2 at ts, and a little of it at ts + tref and later, which is the second term of H. At typical the tail (e^(-tref/τ) = 0.13) adds 15 % to the proportional gain, which the plan's estimate of R tref / (e ts) leaves out. The crossover is the first frequency where |L| falls through one, the phase margin is 180° plus the phase of L there, and the bandwidth is the highest -3 dB point of T below half the reference rate.

Each mode runs in the band whose code at N · 250 MHz lies nearest to 512, as band search ends, at that code and with the setting from `rtl/pump_table.svh`.

## Standby exit and relock

The relock figure comes from the logic's own exit sequence driving the plant. `model/standby.py` mirrors `standby_ctrl` from its ASLEEP state, with `autozero_schedule` and the tracking counter on the gated clock, which passes an edge only when `gate_enable` was high through the low phase before. Each flop takes its next value from the values before the edge, and the plant receives the controls as they stand just after each rising edge, as in the logic bench. Edge 0 is the rising edge that takes the CONTROL write clearing `standby`, and every relock time counts from it.

| Edge | Logic |
|---|---|
| 0 | the write is taken, the sequencer still sees `standby` |
| 1 | `sleep` falls and the clock gate opens (WAKE, timer cleared) |
| 2 | first gated edge, `az_en` rises |
| 18 | timer at WAKE_CYCLES (16) with two auto-zero phases done (ALIGN) |
| 19 | `hold` and `div_rst` fall, the counter takes the retained code and the GEAR register's gear (5, 32 LSB) |
| 19, falling | `pfd_en` rises |
| 20 | first pump pulse |
| 21 | first count, on the decision latched in cycle 20 |
| 181 | gears end after 32 cycles each of 32, 16, 8, 4 and 2 LSB |
| 309 | lock flag, one LOCK_COUNT window (128 cycles) later |

WAKE_CYCLES is a localparam of `standby_ctrl`, not a register. The ring restarts `delays.ring_start_s` after edge 1. A power-down exit, however short the `pd` pulse, goes through SETTLE for the SETTLE register's cycles first with the code held at entry, and the mirror follows that path too, but relock is run from standby only.

The divider is released on edge 19 without retiming. Its reset state puts the first `fb` edge on the third clock edge after the release (`first_fb_cycles` = 3), and a clock edge less than `divider_release_s` after the release is missed. We swept the release against a 4 GHz clock at typical in a scratch deck of the divider cells driven through kit buffers. A release 12.3 ps ahead of an edge counts it, and one 11.3 ps ahead does not. The slow and fast values (17 and 9 ps) are from the sweep in the divider's note. Because the ring is already on frequency, the first pumped `fb` edge is late by ref_to_dac + divider_release_s + two to three ring periods + divider_s. With the typical file that is 0.68 to 0.96 ns at 3.5 GHz and 0.77 to 1.11 ns at 3.0 GHz, and the gears pull it in. The earlier assumption of an `fb` edge on the first ring edge after the release gave 0.1 to 0.4 ns.

The run starts with `vf` where the closed hold switch keeps it against the leak (vdac plus leak times `hold.r_ohm`), with no noise and with the seed's comparator offset. The offset matters because `hold` pulls `vf` onto `vdac` in standby, while in lock `vf` sits one offset away (10 mV at seed 3), so the integral path must move C1 back by that much after the exit. The relock time is the first cycle after which the phase error stays within 10 ps to the end of the 1,000-cycle run, with at least 128 cycles of that tail. The report takes the worst over 24 restart phases within one ring period, the four comparator seeds, the four pump settings and the three modes. The ring runs for 18 cycles before the release, so the restart phase moves the release across a whole ring period.

The relock time is an irregular function of the phase. In a scratch sweep at setting 0 with 64 phases, the worst relock was 1.544, 1.092 and 1.196 µs at typical, slow and fast, against 1.440, 1.092 and 1.196 µs with 16 phases. The report's 24 phases give 1.544, 1.088 and 1.196 µs, within one reference cycle of the finer sweep, and keep its run under 2 minutes of CPU.

### Check against the logic

`make model-exit-check` runs the logic bench's standby case (`standby_cycle` in `tests/logic/test_logic.py`) in Icarus around the noiseless plant with the typical file, for the three modes, seeds 1 to 4 and restart phases 0 and 0.5. Each cycle from the exit write is compared with the model's exit run from the same band, code, pump setting, seed and phase, and the check fails on any control that differs or any phase error more than 1 fs apart. Standby lasts 5,000 cycles there instead of the case's 1,250, so that `vf` is within a nanovolt of its held value at the exit.

On commit 828642b every one of the 24 cases agreed on every control and phase error over all 566 recorded cycles (101 s of CPU).

| N | relock over seeds 1 to 4 and phases 0 and 0.5 (µs) |
|---|---|
| 12 | 0.62 to 1.49 |
| 14 | 0.71 to 0.83 |
| 16 | 0.74 to 1.23 |

To see the check fail, we set the mirror's WAKE_CYCLES to 15 once. The case stopped at edge 18 with `hold` at 1 in the logic and 0 in the model.

The logic bench's own standby cases (seed 1, restart phase 0, typical file) print the lock flag at 1.24 µs and the phase error within 10 ps from 2.26, 1.75 and 2.26 µs for N = 12, 14 and 16, where the model gives 0.87, 0.71 and 0.90 µs for the same seed and phase. The differences have these causes:

- The case runs the plant with noise. In lock its phase error is 4.7 to 5.0 ps rms and exceeds 10 ps in 3 to 7 % of the last 256 cycles, so its time is that of the last noise excursion. At N = 12 and 16 that is the last cycle of the run, so 2.26 µs is the length of the run. With the noise off the case gives 0.87, 0.71 and 0.90 µs, as the model does. We judge relock without noise because the random jitter row covers it.
- After the case's 1,250 cycles of standby `vf` is still up to 1.1 µV from its held value (seed 3). In a scratch sweep of the noiseless case over 4 seeds and 8 phases, this flipped a marginal decision in 9 of 96 runs and moved their relock by 2 to 31 cycles. The other 87 agreed to the cycle.
- The lock flag at 1.24 µs (edge 309) is fixed by the gears and one lock window and does not depend on the phase error.

## Parameter file

One JSON file per corner, in SI units. The model bench writes it from block measurements, and `tests/cases/model_parameters_{typical,slow,fast}.json` are hand-entered from recorded runs, each source listed in its `notes`.

| Key | Unit | Meaning |
|---|---|---|
| generated_by | text | the bench and run, or the recorded runs of a hand-entered file |
| corner, vdd_v, tref_s | text, V, s | corner name, supply, reference period |
| ring.bands[b].f_code0_hz, f_code512_hz, f_code1023_hz | Hz | output frequency of band b at three codes, rising with code |
| dac.vdac_code0_v, vdac_code512_v, vdac_code1023_v | V | compare voltage at codes 0, 512 and 1023 |
| dac.idac_code0_a, idac_code512_a, idac_code1023_a | A | ring copy's current at the same codes |
| dac.settle_s | s | DAC settling of a 1 LSB step |
| pump.icp_a | A | current of settings 0 to 3 |
| pump.up_dn_mismatch | 1 | (UP - DN) over their mean |
| pump.vf_leak_a | A | leak into `vf`, negative when it drains `vf` |
| filter.r_ohm, c1_f, c2_f | Ω, F | R in series with C1, and C2 at `vf` |
| pfd.reset_s | s | reset pulse with aligned edges |
| comparator.offset_v | V | offset after auto-zero for each seed, added to vf - vdac |
| comparator.noise_v_rms | V | input-referred noise per decision |
| comparator.decision_s | s | decision after the pump pulse (the falling edge) |
| comparator.sample_f | F | capacitance switched on `vf` each cycle |
| hold.r_ohm | Ω | hold switch, closed |
| delays.ref_to_dac_s | s | rising edge to the logic's outputs at the DAC |
| delays.dac_to_ring_s | s | settled DAC to ring frequency |
| delays.divider_s | s | ring edge to `fb` edge |
| duty.duty_pct_by_trim | % | output duty at each trim code |
| duty.detector_tau_s, detector_v_per_pct | s, V/% | detector time constant and slope |
| duty.comparator2_offset_v | V | offset of comparator 2, one value or one per seed |
| noise.ring_phase[].f_hz, white_rad2_hz, flicker_rad2_hz2 | Hz, rad² Hz, rad² Hz² | S_φ(f) = a_w/f² + a_f/f³ of the free-running ring at output frequency f_hz |
| noise.dac_frequency.white_hz2_per_hz, flicker_hz2 | Hz²/Hz, Hz² | ring frequency noise from the DAC and mirrors, S_f = b_w + b_f/f |
| noise.pump_current.white_a2_per_hz, flicker_a2 | A²/Hz, A² | noise of one conducting pump branch, S_i = c_w + c_f/f |
| noise.reference_jitter_s | s | rms jitter of the reference edges |

Optional keys, with the value used when they are left out:

| Key | Default | Meaning |
|---|---|---|
| delays.ring_start_s | 4 ns | wake edge to a running ring (note 'Ring oscillator') |
| delays.first_fb_cycles | 3 | ring edges from the divider release to the first `fb` edge, set by the divider's reset state (divider bench, note 'Feedback divider') |
| delays.divider_release_s | 0 | setup time of the release before a ring edge, below which that edge is not counted |
| duty.detector_zero_pct | 50 | duty at which the detector reads zero |
| duty.offset_pct | none | duty shift of each seed |

The loader refuses a missing key, text or NaN where a number belongs, a wrong list length, bands out of order or falling with code, a `vdac` or `idac` whose parabola falls anywhere from code 0 to 1023, and a code path that does not reach the ring within one period. `notes` and other extra keys are kept and not read.

## Report

`build/venv/bin/python -m model report --parameters FILE [--trace FILE [--comparison FILE]] [--pump-table FILE]` prints one figure a line as `name = value`. Lines that start with `#` are notes. It exits with 1 and a message on stderr when the parameter file, the trace or the pump table is missing or garbled, or when a mode has no band. It took 79 to 93 s of CPU on one core at each corner with the hand-entered files, on a machine shared with seven other jobs.

| Figure | Meaning |
|---|---|
| bandwidth_mhz | the mode's bandwidth that lies nearest an edge of the 1.5 to 6 MHz window (log scale), or furthest outside it |
| phase_margin_deg | the least phase margin of the three modes |
| bandwidth_mhz_nN, phase_margin_deg_nN, crossover_mhz_nN, band_nN, code_nN, icp_nN, k_mhz_per_lsb_nN | each mode |
| random_jitter_ps, random_jitter_ps_nN | rss of the shares for the worst mode, and each mode |
| rj_ring_ps, rj_dac_ps, rj_pump_ps, rj_reference_ps, rj_comparator_ps | shares of the worst mode |
| relock_us, relock_us_nN | worst relock from the exit write over 24 restart phases, the comparator seeds, the four pump settings and the modes, with `relock_settled`, `relock_mode_n`, `relock_icp`, `relock_seed` and `relock_restart_phase` |
| relock_us_ungeared | the same with the GEAR register at 0 (1 LSB tracking only), at the pump table's settings and on 8 restart phases |
| settle_ns_X, settle_geared_ns_X | time to stay within 10 ps after a start error X (p20ps to m100ps) or a code error (p6lsb, m6lsb), worst mode, without and with the gears. `settle_unsettled` counts cases that did not settle in 3 µs |
| residue_ps, residue_max_ps | the loop bench's settling run modelled (40 ps start, preset band, setting 1): error at the start of its last 32 of 60 cycles, and the largest error in them |
| duty_pct, duty_error_pct, pretrim_error_pct | duty after the trim search and the error before it (trim 16), worst seed |
| trim_code_error_lsb, trim_search_us, trim_seedS | search result against the best code, search time, code of each seed |
| step_error_pct, step_error_cycle | with `--trace`: largest difference between the model's and the transistors' phase error over the trace, in percent of the start error, and its first cycle |
| step_code_error_lsb, step_code_error_cycle | with `--trace`: largest difference between the two runs' codes, and its first cycle |
| cpu_s | CPU of the report |

A run that does not settle prints the length of its window (4 µs for relock, 3 µs for settling) with its `settled` flag at 0, so the limit fails and the figure stays a number.

### Transistor trace

The loop bench writes the trace as plain text (`modelrun::trace_text` in `tcl/modelrun.tcl`). Lines starting with `#` are comments, and the first says which run and commit made it. Then come ten header lines `name = value`, each exactly once, and then one line a reference cycle with the phase error in ps and the code. The model refuses a trace with a header name missing, repeated or unknown, a header line after the first cycle, a line of one column (the old form), fewer than 8 cycles, or a first code that is not `start_code`.

| Header | Unit | Meaning |
|---|---|---|
| start_error_ps | ps | phase error at the first rising edge that the enabled PFD sees |
| start_code, band, n | | preset code, band and division |
| icp, gear | | pump setting and the tracker's starting gear |
| start_vf_v | V | `vf` at the start, for the record |
| start_vf_minus_vdac_v | V | `vf - vdac` at the start, both measured in the run |
| f_start_hz | Hz | ring frequency at the start code, from the run's own open runs at its time step |
| k_hz_per_lsb | Hz | ring gain at the start code, from the same runs |

Cycle k holds the phase error at rising edge k (`fb` edge minus `ref` edge) and the code that the counter holds from edge k to edge k + 1, which the ring follows in that cycle. The counter's first step lands on edge 1.

The model starts from the same code, error and gear, with no noise and no offset, with `vf` at its own `vdac` of the start code plus `start_vf_minus_vdac_v` and both filter capacitors at that voltage. The trace's band is replaced by the straight line through `f_start_hz` at the start code with slope `k_hz_per_lsb`. Starting from the offset rather than from the absolute `vf` keeps the start independent of how well the model's `vdac` matches the run's at that code. The bow at typical is 19.1 LSB at code 512, and the straight line that the model used before put the model 9.7 LSB away from the settling run's own start, which gave most of the 359 % of `step_error_pct` (design review, case R18). `--comparison FILE` writes both runs side by side, one line a cycle: cycle, the transistors' error and code, the model's error and code.

The comparison is sensitive to where the start code lies against the lock code. After a phase step the integral of the error must return C1 to the charge that holds the lock code, so a type-II loop undershoots unless the start code was off. Half an LSB of frequency error at the start code (0.01 % of 3.5 GHz) moves the tail by about 5 ps, 13 % of a 40 ps step, and the settling run's time step of 50 points a ring cycle alone slows the ring by 0.19 % (note 'Locked run started 9 LSB away from its own lock'). The ring in the comparison must therefore come from the same deck at the same step.

## Small step

`build/venv/bin/python -m model smallstep --parameters FILE [--step-ps S | --trace FILE] [--cycles C]` runs the linear loop from a step of the reference within the tracker's linear range, so that the loop bench's transistor run from the same small step can be set beside it. The step is 5 ps by default, and one of more than 10 ps or of zero is refused. Without a trace the loop starts in lock in the plan's band and pump setting at the corner (N = 14, band 3, setting 1 at typical; N = 16, band 4 at slow; N = 12, band 2 at fast), at the code where the band gives N · 250 MHz. With a trace (the form above) the step, code, ring line and `vf - vdac` come from its header, and the transistors' and the time-domain model's runs over the trace are measured the same way.

The linear run is `model/loop.py`'s `start_response`: the start error, the drift of a ring away from N / tref and the step of `vdac` to `vf` at the first decision make the open-loop error, and E(z) = 1 / (1 + L(z)) acts on it. It runs 400 cycles and must settle within them, else the command fails.

| Figure | Meaning |
|---|---|
| smallstep_ps | the step |
| overshoot_pct | the linear loop's largest error past zero against the step's sign, in percent of the step |
| settle_cycles_10pct, settle_cycles_1ps | first cycle from which the linear loop's error stays within 10 % of the step, and within 1 ps |
| transistor_X, model_X | with `--trace`: the same for the trace and for the time-domain model, X being overshoot_pct, settle_cycles_10pct and settle_cycles_1ps, each settle figure with its flag `transistor_settled_10pct` and so on |

A run counts as settled only when it then stays within the limit for at least its last 32 cycles, as the lock measurement asks. A run that does not prints its length with the flag at 0. Without a trace the time-domain model (`model_X`) starts at the whole code nearest the lock code with `vf` at its `vdac`, as a transistor run must, and runs 400 cycles.

From `python -m model smallstep` on the three hand-entered parameter files at commit 9cedd26 (model), with the default 5 ps step:

| Figure | typical | slow | fast |
|---|---|---|---|
| overshoot_pct, linear and time-domain | 15.29, 41.82 | 15.07, 40.26 | 22.22, 55.72 |
| settle_cycles_10pct, linear and time-domain | 54, 343 | 83, 244 | 53, none in 400 |
| settle_cycles_1ps, linear and time-domain | 11, 326 | 17, 243 | 37, none in 400 |

The 1 LSB tracker does not act as the linear loop's gain of one at this size. A 5 ps error moves the sampled `vf` by about half an LSB, the code keeps alternating between two values, and `vf` must cross that LSB through C1 alone before the error moves, as in the residue of the 40 ps run. The time-domain model therefore overshoots about three times as much and takes 240 to 340 cycles, and at fast it stays between -1.4 and +1.6 ps. A transistor run from 5 ps should be set beside both.


## Results

These figures come from the model run as `python -m model report` on the three hand-entered parameter files of commit 828642b, with the pump table below. The files' DAC entries and the model's `vdac` have changed since (note 'Phase-step comparison started the model away from its own DAC'), which moved the bandwidth by up to 20 % at slow. Ring bands, DAC, pump, PFD, duty and delays in those files are schematic figures. Comparator offsets come from a four-seed scratch run at typical, and the noise terms are placeholders from the plan (see the files' notes), so the jitter and relock figures will move once the model bench measures them.

| Figure | typical | slow | fast |
|---|---|---|---|
| bandwidth (MHz), N = 12, 14, 16 | 4.15, 3.64, 3.16 | 3.72, 2.94, 2.42 | 3.80, 3.55, 3.31 |
| phase margin (°), N = 12, 14, 16 | 61.8, 60.6, 58.8 | 66.3, 64.6, 62.3 | 50.4, 49.2, 47.9 |
| random jitter, worst mode (ps rms) | 5.30 | 4.60 | 6.04 |
| shares: ring, DAC, pump, reference, comparator (ps) | 2.70, 1.10, 0.90, 0.90, 4.24 | 2.74, 1.12, 0.95, 0.84, 3.29 | 3.03, 1.23, 0.77, 0.90, 4.94 |
| relock, worst (µs) | 1.54 (N = 12, setting 0, seed 3) | 1.09 (N = 16, setting 0, seed 3) | 1.20 (N = 16, setting 0, seed 3) |
| relock with the 1 LSB tracker only | none within 4 µs | none within 4 µs | none within 4 µs |
| loop run residue at cycle 28, largest in the window (ps) | -8.73, 8.73 | -5.01, 8.49 | -11.37, 11.37 |
| duty after trim, worst seed (%) | 49.86 | 49.98 | 49.79 |
| duty error before trim (%) | 0.37 | 0.60 | 0.25 |

The phase margin falls at the fast corner because R and C2 are 15 % low there, so τ = 1.43 ns and less of each pulse is left on C2 at ts = 2 ns. At slow the same effect raises it. The comparator share dominates the random jitter, as the design review expected in case R14, with the review's estimate of one LSB of comparator noise.

The residue shows a behaviour of the 1 LSB tracker. After the slewed part of a step the code alternates between two values, which holds the ring at the right average frequency whatever `vf` does within about one LSB. `vf` must then cross that LSB through C1 alone before the error can move, so the error stays near 8 to 11 ps for some 40 cycles.

## Step rule

Settling times within 10 ps, worst of the three modes, from the same runs. Each pair is without and with the gears (32, 16, 8, 4, 2, 1 LSB for 32 cycles each).

| Start | typical (ns) | slow (ns) | fast (ns) |
|---|---|---|---|
| +20 ps | 48, 376 | 48, 368 | 52, 360 |
| -20 ps | 60, 392 | 96, 284 | 56, 376 |
| +40 ps | 336, 400 | 476, 376 | 348, 396 |
| -40 ps | 280, 388 | 120, 352 | 288, 384 |
| +60 ps | 360, 400 | 508, 368 | 348, 328 |
| -60 ps | 340, 364 | 280, 276 | 340, 392 |
| +100 ps | 468, 400 | 584, 396 | 388, 360 |
| -100 ps | 412, 404 | 556, 332 | 408, 396 |
| +6 LSB | 100, 716 | 80, 880 | 80, 864 |
| -6 LSB | 84, 712 | 64, 872 | 80, 788 |

We keep the plan's rule: the gears run on every start and relock, and the tracker steps one LSB a cycle in lock and never gears up again on its own.

- Without the gears the loop does not relock from some restart phases at any corner, as case R7 of the design review found, while with them the worst relock is 1.5 µs against the specification's 3 µs.
- In lock the 1 LSB tracker settles a 6 LSB code error within 0.1 µs and steps of up to 100 ps within 0.6 µs. Starting the gears on such a disturbance would take 0.7 to 0.9 µs for the code error, because the first 32 LSB steps throw the phase far off.
- We also ran the relock sweep and the ±100 ps steps with gears from 16 LSB and from 8 LSB, 16 cycles each (a scratch script around the same functions, with 8 restart phases and every pump setting). With the logic's exit sequence neither schedule relocked from every restart phase within 4 µs at any corner, while the plan's gears relocked within 1.08 to 1.44 µs on the same phases. The slow corner's step settling also got worse with them (up to 0.57 µs), so the plan's schedule stays.

## Pump table

`python -m model pump-table --parameters typical.json slow.json fast.json` (or `make model-table`) chooses, for each mode and band, the setting that keeps the bandwidth between 1.5 and 6 MHz and the margin at least 45° at every corner where the band reaches the mode's frequency, and of those the one furthest inside both limits. A band that reaches a mode at no corner is set the same way at code 512. It writes `rtl/pump_table.svh` and prints the figures behind every entry.

From the hand-entered files, setting 0 (12.5 µA) holds every mode in every band that reaches it. Settings 0 and 1 differ by a factor of two in current, which is about a factor of two in bandwidth, and setting 1 already puts N = 12 and 14 above 6 MHz (7.3 MHz for N = 14 at typical). The thinnest margin is N = 16 in band 4 at fast, 47.9°. The loop bench still runs with setting 1.

## Estimates and limits

- Random jitter is an estimate from simulated sensitivities and device noise, never from a noiseless run. The ring and DAC shares are integrated through |E|², the pump and reference shares through |T|², from 10 kHz to 100 MHz. Each pump branch conducts for the reset pulse in lock, so white current noise counts with reset/tref and flicker noise with (reset/tref)². The reference jitter is taken as white up to 125 MHz, and the PFD has no share of its own.
- The comparator share is simulated, not derived: the plant and tracker run 32,768 cycles in lock with and without the comparator's noise, and the noiseless run's spectrum (its dither, which is deterministic jitter) is taken off the noisy one. Spectra use Welch's method with 16,384-cycle segments.
- Relock runs without noise and with each seed's offset, and the settling table without noise or offset, because the random jitter row covers the noise.
- The exit mirror covers the calibrated path from ASLEEP to tracking. It has no lock detector, so a loss of lock after the first lock window, which would reload the gears, is not modelled. In the runs against the logic below, lock held from its first window to the end of every run.
- The plant's ring noise holds only the white term. Flicker enters the jitter estimate but not the cycle-by-cycle runs.
- Duty tables from the duty bench are taken at 3.5 GHz with a 50 % source. The trim moves an edge by a fixed time, so at other frequencies its range in percent scales with frequency, which the plant leaves out.

## Tests

`make model-kat` runs `tests/model/` with Python's unittest in build/venv (118 tests). They cover, each with a known answer: the filter against the matrix exponential and a first-order case, the sampled integrator's crossover, margin and bandwidth in closed form, the proportional loop against its continuous form, pump charge for late and early `fb` with unequal UP and DN, `fb` drift from a known frequency error, comparator sign and offset, seeded noise, divider reset and the first `fb` edge on the third ring edge after the release with and without a missed edge inside the setup time, the exit sequence's edges from the table above with the gears, the GEAR register, a shorter wake and the power-down path, the worst relock picked in both orders, sleep, hold, the trim search on linear duty tables in both slopes, PSD integration of 1/f² and white noise, `vdac` and `idac` on the parabola of a 20 LSB and a -0.5 LSB bow, the trace comparison against a shifted copy (exactly 10 % at cycle 20, and 3 LSB of code at cycle 25), a start that needs `vf - vdac` and the ring line of the header, the step response of a loop reduced by hand to L = g z⁻² / (1 - z⁻¹) (g = 1/4: no overshoot, within 10 % from cycle 7 and 1 ps of 5 ps from cycle 5; g = 1/2: 25 % overshoot, cycles 7 and 6; g = 1 refused as unsettled), a plan step whose overshoot does not depend on its size, and refusal of missing and garbled parameter files, traces and pump tables, on the command line too.

`make model-exit-check` is the check against the logic described under the standby exit. It needs Icarus and cocotb, and fails when either is missing or when no case runs.
