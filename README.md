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

Unless a row says otherwise, every figure comes from `.ci/run` on a clean clone of commit f24e23e (2026-12-21), through `signoff run`. Transistor figures are from the schematics (pre-layout, 0.15 fF on every local net, junction areas on our own devices but none on the kit's buffer cells); model figures come from the phase-domain model with the block measurements of the same corner. There is no layout yet. The sign-off ended SIGNOFF FAIL, on one item only: the planted fault `model_filter_c1` was not counted as caught (see Faults). Every row that failed stands in `signoff/pending`.

| Row | Limit | Typical | Slow | Fast | From |
|---|---|---|---|---|---|
| `range_low`, band 0 at code 0 | at most 2.9 GHz | 1.632 | 1.911 | 1.680 | `vco`, schematic |
| `range_high`, band 7 at code 1023 | at least 4.1 GHz | 5.502 | 4.969 | 5.548 | `vco`, schematic |
| `band_overlap` | at least 10 % | 33.76 | 33.27 | 36.24 | `vco`, schematic |
| `band_overlap_seeds`, eight seeds (project row) | at least 10 % | 2.71, missed | | | `vco`, schematic |
| `bands_in_order`, eight seeds (project row) | 1 | 1 | | | `vco`, schematic |
| `bandwidth`, worst of N = 12, 14, 16 | 1.5 to 6 MHz | 3.987 | 2.320 | 3.739 | `model` |
| `phase_margin`, worst mode | at least 45° | 59.65 | 62.06 | 49.69 | `model` |
| `random_jitter`, 10 kHz to 100 MHz | at most 5 ps rms | 23.05, missed | 21.76, missed | 25.29, missed | `model` |
| `relock`, worst restart phase and seed | at most 3 µs | 1.044 | 1.100 | 0.880 | `model` |
| `lock_typical`, from a 40 ps step | locked | 0 (60.6 ps mean over the last 32 of 60 cycles, code 744 from preset 741, band 3, pump setting 0) | | | `loop`, schematic, `signoff sim` at typical on commit b84e362 (in CI the bench reached its 80-minute limit) |
| `lock_every_corner` | locked | 0, as above | not run outside CI; stopped at its limit in CI | no operating point | `loop`, schematic |
| `deterministic_jitter` | at most 8 ps pp | no figure | no figure | no figure | `loop`, schematic |
| `model_agreement` | at most 20 % | no figure | no figure | no figure | `loop` and `model` |
| `static_phase_error`, eight seeds | ±15 ps | no figure | no figure | no figure | `pfdcp`, schematic |
| `dac_dnl`, eight seeds | at most 2 LSB | 0.988 | 0.893 | 1.197 | `dac`, schematic |
| `duty_after_trim`, eight seeds | 48 to 52 % | 49.028 | 48.944 | 49.234 | `dcc`, schematic |
| `duty_before_trim` (stretch, reported) | | 2.837 | 4.147 | 2.426 | `dcc`, schematic |
| `active_power` at 4.0 GHz | at most 14 mW | 1.414 | | | `power`, schematic (without the logic's own share, which comes with the flow) |
| `standby_power` (stretch) | at most 1 mW | 0.177 | 0.169 | no operating point | `power`, schematic (without the logic's share) |
| `comparator_offset`, eight seeds (stretch) | at most 1 LSB | 0.362 | 2.005, missed | 0.775 | `comparator`, schematic |
| comparator noise, eight seeds (design review R14) | | 0.734 LSB | 0.834 LSB | 0.814 LSB | `comparator`, schematic |
| `logic_bench` | 0 failures | 0 | | | `logic`, RTL |
| `logic_reset` | 0 unknown outputs | 0 | | | `logic`, RTL |
| `flow_routing`, `flow_setup_slack`, `flow_hold_slack` | | not built | | | |

The random jitter splits into the ring stages (9.8 ps rms at typical), the bias path into the ring's tails (20.6 ps), the comparator through the tracker (3.2 ps) and the pump (0.5 ps), `model` bench at typical. In standby the DAC's run of 5 µs with `hold` closed and `sleep` high moved `vf` by 0.30, 0.14 and 0.65 LSB at typical, slow and fast, with 185, 195 and 187 µA drawn (`dac` bench, schematic, design review R11). The model's settling from start errors of ±20 to ±100 ps and from a 6 LSB code error, with and without the gears, is printed by the `model` bench at each corner.

Every row that misses, and every part not built yet, stands in `signoff/pending` with its best figure, reason and attempts. The main open items are the loop, which with the rebuilt comparator and logic no longer locks within the bench's 60 settling cycles at typical, the random jitter from the ring's bias path, the `pfdcp` bench, which stops where the PFD and comparator wake, the seed overlap of the bands since the bias block's sleep branch, and the fast corner's whole-deck operating point.

## Run cost

Every bench prints its own CPU seconds (`cpu_s`). In the CI run of commit f24e23e, with eight bench runs at a time on 8 cores and the block benches' ngspice jobs at a lower priority than the loop's:

| Bench | Typical | Slow | Fast | Plan's budget |
|---|---|---|---|---|
| `loop` | stopped at its 80-minute limit, 3,337 s in the runs that had finished | stopped at its 80-minute limit, 6,383 s in the runs that had finished | stopped in its operating point | 2.2 h of CPU and 80 minutes of wall time |
| `model` | 975 | 942 | 1,038 | 900 |
| `vco` (seeds at typical only) | 621 | 476 | 546 | 600 |
| `dac` | 300 | 294 | 339 | 600 |
| `dcc` | 385 | 411 | 331 | 600 |
| `comparator` | 399 | 508 | 461 | 600 |
| `pfdcp` | stopped on seed 1 | stopped on seed 1 | stopped on seed 1 | 600 |
| `power` | 1,145 | 382 | stopped in its operating point | 600 |
| `logic` (no corners) | 116 | | | 300 |

The `loop` bench alone ran 110 minutes of wall time at typical on a shared machine (`signoff sim` on commit b84e362, at least 7,870 s of CPU), because runs stopped by a falling `fb` edge at the logic's input bridge are repeated at a trtol of 1. CI therefore holds it to the plan's 80 minutes. `.ci/run` on a clean clone of commit f24e23e took 5,829 s (97 minutes) of wall time on 8 cores, of which the benches took 80 minutes and the three faults, run side by side after them, 15 minutes. The rows over budget stand in `signoff/pending`.

## Faults

Planted faults check that the sign-off sees a broken design. Each is a patch in `tests/faults/` that `signoff run` applies to a copy of the project, and each must turn a passing row into a failing one.

| Fault | Patch | Row it must fail |
|---|---|---|
| `lock_detect` takes an fb count error of 2 as good | `logic_count_tolerance.patch` | `logic_bench` (case `frequency_error`) |
| loop filter C1 entered as 3.6 pF | `model_filter_c1.patch` | `bandwidth` (model bench) |
| loop filter R entered as 10.8 kΩ in place of 5.4 kΩ | `model_filter_r.patch` | `bandwidth` (model bench) |
| the corrector's base pull-down drawn at 90 fins in place of 9 | `dcc_base_pulldown.patch` | `duty_after_trim` (dcc bench) |

In the CI run of commit f24e23e the logic and corrector faults were caught. `model_filter_c1` was not: the faulted loop has about 7° of phase margin at fast, the model's tracker noise run loses `fb` there and the model bench exits non-zero, so the row has no value at that corner in place of a failing one. It stays in as a listed miss in `signoff/pending`. `model_filter_r` came in after that run; on a patched copy the model bench gave 9.80 MHz at typical and 8.10 MHz at fast, so it fails the row without a crash. It has not run in CI yet.


## Commands

| Command | What it does |
|---|---|
| `make` | netlists the schematics, writes the kit buffer's transistor view, compiles the co-simulation image, sets up `build/venv` |
| `make loop CORNER=typical` | closed loop on transistors at `typical`, `slow` or `fast` |
| `make model CORNER=slow` | the model bench at one corner, then bandwidth, phase margin, random jitter, relock and the phase-step agreement |
| `make logic` | the logic bench: directed testbenches, the reset test and the cocotb bench around the model's plant |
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
- Tcl 8.6 with tcllib, GNU make, and Python 3 with venv (NumPy, SciPy and cocotb come from `requirements.txt`).
- The ASAP7 kit under `$PDK_ROOT` (models and the standard-cell CDL netlist).

## Documents

- `doc/design_review.rst`: the design review's cases, their fixes and the runs that cover them.
- `doc/logic.md`: the logic, its registers, sequences and co-simulation.
- `doc/model.md` and `doc/model-bench.md`: the phase-domain model and the bench that measures its parameters.
- `doc/measurement.md`: how edge times, phase error, jitter, duty and lock are measured.
- `doc/notes/`: one note per design failure met on the way, with its cause and fix.
