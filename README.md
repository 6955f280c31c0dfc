# giga-retain

giga-retain is a core-clock PLL for a many-core accelerator die on the ASAP7 predictive FinFET kit at 0.7 V. It makes 3.0, 3.5 or 4.0 GHz from a 250 MHz reference. The loop is a tracking ADC: a charge pump and RC filter set `vf`, an auto-zeroed comparator compares `vf` with the DAC's own copy of the code (`vdac`) on every falling reference edge, an up/down counter steps a 10-bit code on the next rising edge, and the DAC's second copy of the code current tunes a four-stage differential ring. In standby the logic asserts `sleep`, which turns off the pump, PFD, comparators, ring, CML-to-CMOS buffer, dividers and corrector, while the DAC, its bias and the reference stay on and the hold switch ties `vf` to `vdac`. `vf` therefore keeps the code's voltage, and the loop restarts from the code it kept. `pd` turns off everything. A duty-cycle corrector trims the output stage.

```
             +-----+ up/dn +------+  vf   +-------------+   q1   +-----------------+
  ref ------>| PFD |------>| pump |--+--->| comparator  |------->| logic           |
        +--->|     |       | +buf |  |    | (auto-zero) |        | tracking counter|
        |    +-----+       +------+  |    +-------------+        | band search     |
        |                         filter        ^ vdac           | sequencer, regs |
        |                         R C1 C2       |                +-----------------+
        |                                  +----+-------------------v--+
        |                                  | DAC  31 unary + 5 binary  |
        |                                  +------------+--------------+
        |                                               | idac
        |   +----------------+   +----------+   +-------v-------+
        +---| /2 then /6/7/8 |<--| CML to   |<--| 4-stage ring  |
        fb  +----------------+   | CMOS     |   | 8 bands       |
                                 +----+-----+   +---------------+
                                      |
                                 +----v---------------+          +--------------+
                                 | duty trim (5 bit)  |--------->| duty detector|--> comparator 2 --> logic
                                 +----+---------------+          +--------------+
                                      v clk_out
```

The analog blocks are xschem schematics (`cells/`) with hand-written SPICE above them (`spice/`). The logic is SystemVerilog (`rtl/`): band search, tracking counter with its gears, lock detection, auto-zero schedule, duty trim, the standby sequencer with clock gating, and the register block whose reset values hold the model's pump table. It is co-simulated in ngspice through `d_cosim` and Icarus, and reaches the analog only through the kit's BUFx2 cell. The phase-domain model (`model/`, NumPy and SciPy) gives bandwidth, phase margin, random jitter and relock from block measurements at each corner (`doc/model.md`, `doc/model-bench.md`).

## Results

The SoC sources 10 µA into `iref`, and every transistor and model figure here is taken with it: each bench feeds 10 µA into `iref`, or, where it leaves out the bias block, into the block's own bias input in its place. Unless a row says otherwise, every figure comes from `.ci/run` on a clean clone of commit 78143f5 (2026-12-22), through `signoff run`. Transistor figures are from the schematics (pre-layout, 0.15 fF on every local net, junction areas on our own devices but none on the kit's buffer cells); model figures come from the phase-domain model with the block measurements of the same corner. There is no layout yet. In that run 17 of 22 specification rows passed. `lock_typical` gave no figure, and it was not on the pending list, so the run failed. The typical run in lock had stopped at its eighth reference edge (see below). Every other failing row is on the pending list (random jitter, lock at every corner, deterministic jitter and model agreement).

| Row | Limit | Typical | Slow | Fast | From |
|---|---|---|---|---|---|
| `range_low`, band 0 at code 0 | at most 2.9 GHz | 1.631 | 1.910 | 1.679 | `vco`, schematic |
| `range_high`, band 7 at code 1023 | at least 4.1 GHz | 5.498 | 4.968 | 5.544 | `vco`, schematic |
| `band_overlap` | at least 10 % | 33.84 | 33.26 | 36.43 | `vco`, schematic |
| `band_overlap_seeds`, eight seeds (project row) | at least 10 % | 19.95 | | | `vco`, schematic |
| `bands_in_order`, eight seeds (project row) | 1 | 1 | | | `vco`, schematic |
| `bandwidth`, worst of N = 12, 14, 16 | 1.5 to 6 MHz | 3.937 | 2.437 | 3.527 | `model` |
| `phase_margin`, worst mode | at least 45° | 59.57 | 62.76 | 48.48 | `model` |
| `random_jitter`, 10 kHz to 100 MHz | at most 5 ps rms | 49.99, missed | 41.93, missed | 52.02, missed | `model` |
| `relock`, worst restart phase and seed | at most 3 µs | 0.944 | 1.092 | 1.136 | `model` |
| `lock_typical`, from a 40 ps step | locked | no figure: the run in lock stopped | | | `loop`, schematic |
| `lock_every_corner` | locked | no figure (settling run locked, -0.56 ps) | 0 (settling run locked, 2.37 ps; runs in lock walk) | 0 (settling run locked, -2.91 ps; runs in lock walk) | `loop`, schematic |
| `deterministic_jitter` | at most 8 ps pp | no figure | no figure: window not locked (codes 224 to 231) | no figure: window not locked (codes 300 to 304) | `loop`, schematic |
| `model_agreement` | at most 20 % | no figure | 48.75, missed (bench failed) | 23.50, missed (bench failed) | `loop` and `model` |
| `static_phase_error`, eight seeds | ±15 ps | -5.028 | -7.114 | -4.349 | `pfdcp`, schematic |
| `dac_dnl`, eight seeds | at most 2 LSB | 1.036 | 0.925 | 1.236 | `dac`, schematic |
| `duty_after_trim`, eight seeds | 48 to 52 % | 49.028 | 48.945 | 49.234 | `dcc`, schematic |
| `duty_before_trim` (stretch, reported) | | 2.837 | 4.147 | 2.426 | `dcc`, schematic |
| `active_power` at 4.0 GHz | at most 14 mW | 1.423 | | | `power`, schematic (without the logic's own share, which comes with the flow) |
| `standby_power` (stretch) | at most 1 mW | 0.198 | 0.178 | 0.172 | `power`, schematic (without the logic's share) |
| `comparator_offset`, eight seeds (stretch) | at most 1 LSB | 0.384 | 1.945, missed | 1.054, missed | `comparator`, schematic |
| comparator noise, eight seeds (design review R14) | | 0.734 LSB | 0.841 LSB | 0.813 LSB | `comparator`, schematic |
| `logic_bench` | 0 failures | 0 | | | `logic`, RTL |
| `logic_reset` | 0 unknown outputs | 0 | | | `logic`, RTL |
| `flow_routing`, `flow_setup_slack`, `flow_hold_slack` | 0 violations, slack at least 0 | 0 violations, 0.6286 ns setup at the slow corner, 0.0042 ns hold at the fast corner | | | `flow`, routed layout of the logic |

Every loop run now starts from a supply ramp and the state of one power-up run, with no operating point (design review R17, note on the loop decks' start). The settling run (the ring, CML buffer, dividers, corrector and detector as one behavioural group fitted to the corner's transistor runs, everything else on transistors, at a 5 ps step) locked from its 40 ps step at every corner: -0.56, 2.37 and -2.91 ps on average and 2.18, 3.04 and 2.21 ps peak to peak over its last 32 cycles at typical, slow and fast. The ten transistor cycles then start from the settling run's last state (R19). At slow their code walked from 224 to 231 with a static phase error of -103.0 ps, so the window failed the lock measurement and gave no jitter, and both runs started 10 ps late and early moved the code up. At typical the run stopped at its eighth reference edge, the duty search's first trim step. Scratch runs at fast showed the cause of the walk: the transistor ring runs 0.43 % faster in the closed deck than in the open runs that the ring group is fitted to (note on the runs in lock). With the settling run's start on the comparator's threshold and the model on the DAC's measured bow (R18), the phase-step comparison gave 48.75 % at slow and 23.50 % at fast, against 359 % before. `model/traces/typical.txt` still holds the settling trace of the CI run of commit aea3a66, in that commit's one-column format, so `make model CORNER=typical` says it has no agreement figure from it. No run of this commit at typical wrote a trace, because the bench stopped first.

The random jitter splits into the bias path into the ring's tails (49.6 ps rms at typical), the ring stages (9.9 ps), the comparator through the tracker (3.3 ps) and the pump (0.5 ps), `model` bench at typical. About 80 % of the bias path's noise power rides on the static bias line of the replica, not on the code path. Earlier runs printed about 23 ps, because the fit of the bias line's noise spanned 1 kHz to 1 GHz and its roll-off above 100 MHz pulled the white level down. The fit now covers the jitter band alone (note on the ring bias noise attempt). In standby the DAC's run of 5 µs with `hold` closed and `sleep` high moved `vf` by 0.30, 0.14 and 0.65 LSB at typical, slow and fast, with 195, 205 and 197 µA drawn (`dac` bench, schematic, design review R11). The model's settling from start errors of ±20 to ±100 ps and from a 6 LSB code error, with and without the gears, is printed by the `model` bench at each corner.

The comparator now ties its stage gates, latch inputs and output to defined levels in sleep. Its ties cost 1 to 2 % of gain and moved the fast corner's worst offset from 0.775 to 1.054 LSB, which the bench's start of the first-stage gates explains (note on the comparator's sleep ties).

Every row that misses, and every part not built yet, stands in `signoff/pending` with its best figure, reason and attempts. The main open items are the random jitter from the ring's bias path and the ring stages, the closed-deck ring shift that keeps the runs in lock off lock, and the typical run in lock's stop at the duty search's first trim step.

## Margins at doubled wire load and at the crossings

Two recorded runs, not part of CI, rerun the rows away from the sign-off conditions. Each prints one table with every row's figure and margin beside the sign-off run's, written by `scripts/margins.tcl`. The tables of the recorded runs are committed as `doc/margins-wires2x.md` and `doc/margins-crossings.md`, generated files that name every run folder and its commit.

- `make wires2x` reruns every row's bench at every corner with every local net at 0.30 fF in place of 0.15 fF (`GIGA_WIRE_SCALE=2`), the loop included.
- `make crossings` runs the `vco`, `pfdcp`, `dac`, `comparator`, `dcc` and `model` benches at the eight crossings that the sign-off corners leave out: slow and fast transistors at 0.665 and 0.735 V, each at -20 and 110 °C, with the passives at the opposite extreme (x0.85 with slow transistors, x1.15 with fast ones). Rows held to the typical corner only are left out.

Both take their 1x figures from the last `signoff run` in the clone, or from the spec folder that `REFERENCE=` names.

### Doubled wire load

`make wires2x` on commit fac9c76 took 3,355 s of wall time and 15,107 s of CPU on 8 cores, sharing them for its first 30 minutes with the first crossing run. Every row kept what it held at 1x, and every row that missed at 1x still missed, by about as much:

- The model, fed with the oscillator gain, pump and DAC that its bench measures at 2x: bandwidth 2.17 to 3.79 MHz, phase margin 48.42° at worst (fast), relock 1.16 µs at worst, random jitter 40.3 to 51.4 ps (missed, as at 1x).
- The loop at typical on transistors locked: -4.22 ps mean and 4.30 ps peak to peak over the last 32 of 156 cycles at code 764 (the ring is 0.7 % slower, so the code is 29 higher). The ten transistor cycles gave a static phase error of 13.39 ps, a duty of 50.60 % and 41.33 ps of deterministic jitter (missed, as at 1x). Slow's settling run stopped on its step and fast had no operating point, as at 1x.
- `static_phase_error` -8.49 ps at worst, `dac_dnl` 1.25 LSB, `duty_after_trim` 48.94 % at worst, active power 1.43 mW, standby power 0.19 mW.

On the main line's band plan the range at 2x runs from 1.90 GHz at worst at the bottom to 4.93 GHz at worst at the top (slow), with at least 0.83 GHz of margin at each end.

### Crossings

The first crossing run (`make crossings` on commit 3c2fd84) found four kinds of miss. The bench stops were repaired. The range's repair stays off the main line, and three design misses remain:

| Miss at the first run | Cause | Now |
|---|---|---|
| `range_low` 2.929 GHz at ss 0.665 V -20 °C | a slow, cold ring with fast passives runs fast at low current | open: a base of 8.4 µA and band steps of 2.6 µA gave 2.725 GHz, but broke the sign check of the loop's runs in lock at typical (note on the range lost at the cold slow crossing) |
| no figure from `pfdcp` at all eight crossings | "timestep too small" at `iref` at a fixed time | a stopped seed reruns at a 10 ps step cap; five crossings give figures, three still stop a seed |
| no figure from `dac`, `comparator` and `model` at most crossings | operating points lost, per-corner guesses and lock codes that do not hold at the crossing | retries from settled states and nodesets, guesses and bands that follow the run |
| no figure from `dcc` at the fast crossings | the planned band cannot reach the frequency; the duty window starts too early with slow passives | band chosen by the ring's measured frequency, window scaled with R and C |
| `duty_after_trim` 41.8 to 43.2 % at all four fast crossings | comparator stages 2 to 4 lose headroom at ff with slow passives | open: one attempt recorded (note on the comparator headroom at the fast crossings) |
| `comparator_offset` up to 80 LSB at the fast crossings, `relock` unsettled at ff 0.665 V -20 °C | the same headroom loss | open |
| `bandwidth` 6.54 MHz at ss 0.665 V -20 °C | the pump table is fitted at the sign-off corners only | open |

The second run took two parts: `vco`, `pfdcp` and `dac` on commit 59f960c, which carried the changed band plan (its `vco` rows are not the main line's, so the committed table takes `vco` from the first run) (6,031 s of wall time and 12,409 s of CPU, on a machine shared with other runs), and `dcc`, `comparator` and `model` on commit 5790bf7 (2,177 s and 5,753 s). The `pfdcp` runs at ff -20 °C hit their 60-minute wall time-out there and were run again on their own. That second run's `model` benches lost the logic's image to a path with a capital letter (`cosim_path_case` in `signoff/pending`), so the model's rows at the crossings come from the runs on commit ec9e673, before the band plan changed. Every open miss stands in `signoff/pending` with its figures and attempts.

## Run cost

Every bench prints its own CPU seconds (`cpu_s`). In the CI run of commit 78143f5, with eight bench runs at a time on 8 cores and the block benches' ngspice jobs at a lower priority than the loop's:

| Bench | Typical | Slow | Fast | Plan's budget |
|---|---|---|---|---|
| `loop` | 3,726 s up to the stop of its run in lock (settling run 1,473 s) | 4,676 s, over the 4,000 s that the loop may take (settling run 1,384 s, 5 ps step 618 s) | 4,429 s, over the 4,000 s (settling run 1,820 s, 5 ps step 603 s) | 4,000 s of CPU a corner, no stopped run |
| `model` | 514 | 472 | 530 | 900 |
| `vco` (seeds at typical only) | 312 | 226 | 257 | 600 |
| `dac` | 130 | 120 | 128 | 600 |
| `dcc` | 175 | 215 | 164 | 600 |
| `comparator` | 152 | 182 | 168 | 600 |
| `pfdcp` | 239 | 242 | 205 | 600 |
| `power` | 587 | 195 | 196 | 600 |
| `logic` (no corners) | 56 | | | 300 |
| `flow` (no corners) | 959 | | | none in the plan |

`.ci/run` on a clean clone of commit 78143f5 took 4,378 s (73 minutes) of wall time on 8 cores and ended SIGNOFF FAIL, on `lock_typical`. The benches took 3,571 s, the loop at fast being the longest, and the five faults, run side by side after them, 736 s, every one caught. When a run stops, the other runs of the same call are not stopped with it, so the typical corner's 5 ps step kept running after its bench had failed.

## Faults

Planted faults check that the sign-off sees a broken design. Each is a patch in `tests/faults/` that `signoff run` applies to a copy of the project, and each must turn a passing row into a failing one.

| Fault | Patch | Row it must fail |
|---|---|---|
| `lock_detect` takes an fb count error of 2 as good | `logic_count_tolerance.patch` | `logic_bench` (case `frequency_error`) |
| loop filter C1 entered as 3.6 pF | `model_filter_c1.patch` | `bandwidth` (model bench) |
| loop filter R entered as 10.8 kΩ in place of 5.4 kΩ | `model_filter_r.patch` | `bandwidth` (model bench) |
| the corrector's base pull-down drawn at 90 fins in place of 9 | `dcc_base_pulldown.patch` | `duty_after_trim` (dcc bench) |
| the flow's detailed router stopped after its second iteration | `flow_router_stopped.patch` | `flow_routing` (flow bench, routed layout) |

In the CI runs of commits 49fcc0c and aea3a66 all four were caught. With C1 at 3.6 pF the model gave 8.17, 7.12 and 8.79 MHz of bandwidth at typical, slow and fast, with 6.8° of phase margin at fast, where an earlier model bench lost `fb` in its tracker noise run and printed no figure.

## Commands

| Command | What it does |
|---|---|
| `make` | netlists the schematics, writes the kit buffer's transistor view, compiles the co-simulation image, sets up `build/venv` |
| `make loop CORNER=typical` | closed loop on transistors at `typical`, `slow` or `fast` |
| `make model CORNER=slow` | the model bench at one corner, then bandwidth, phase margin, random jitter, relock and the phase-step agreement |
| `make logic` | the logic bench (directed testbenches, the reset test and the cocotb bench around the model's plant), then the logic's OpenROAD flow |
| `make wires2x REFERENCE=...` | every row's bench at every corner with every local net at 0.30 fF, and the margin table beside a sign-off run at 1x (recorded run, not CI) |
| `make crossings REFERENCE=...` | the block benches and the model at the eight supply and temperature crossings, and their margin table (recorded run, not CI) |
| `make bench BLOCK=vco CORNER=slow` | one bench at one corner (`vco`, `dac`, `pfdcp`, `dcc`, `comparator`, `power`, `model`, `loop`, and the design benches `pump`, `pfd`, `divider`, `cmp`, `dacsweep`, `duty`) |
| `make model-table` | rewrites `rtl/pump_table.svh` from the model's fit |
| `make kat` | known-answer tests of the measurement code, the model's tests and the logic's directed testbenches |
| `make test` | the CI command: `make kat`, the pending list, then `signoff run signoff/giga_retain.toml` |

`.ci/run` installs what it needs, builds everything from source in a clean `build/` and runs `make test`.

## Tools

The project needs these tools on the PATH:

- `signoff`, the sign-off command of this machine. It judges every row of the specification from the benches' printed figures. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
- ngspice 45 with the OSDI BSIM-CMG model of the kit, and its `d_cosim` code model.
- Icarus Verilog 13 (`iverilog`, `vvp`, and the `ivlng` library that `d_cosim` loads).
- xschem, for netlisting.
- OpenROAD, Yosys and the OpenROAD flow scripts in `$FLOW_HOME`, for the logic's flow on the kit's asap7 platform.
- Tcl 8.6 with tcllib, GNU make, and Python 3 with venv (NumPy, SciPy and cocotb come from `requirements.txt`).
- The ASAP7 kit under `$PDK_ROOT` (models and the standard-cell CDL netlist).

## Documents

- `doc/design_review.rst`: the design review's cases, their fixes and the runs that cover them.
- `doc/logic.md`: the logic, its registers, sequences and co-simulation.
- `doc/model.md` and `doc/model-bench.md`: the phase-domain model and the bench that measures its parameters.
- `doc/measurement.md`: how edge times, phase error, jitter, duty and lock are measured.
- `doc/notes/`: one note per design failure met on the way, with its cause and fix.
