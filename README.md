# giga-retain

giga-retain is a core-clock PLL for a many-core accelerator die on the ASAP7 predictive FinFET kit at 0.7 V. It makes 3.0, 3.5 or 4.0 GHz from a 250 MHz reference. The loop is a tracking ADC: a charge pump and RC filter set `vf`, an auto-zeroed comparator compares `vf` with the DAC's own copy of the code (`vdac`) on every falling reference edge, an up/down counter steps a 10-bit code on the next rising edge, and the DAC's second copy of the code current tunes a four-stage differential ring. In standby the pump stops and a hold switch ties `vdac` to `vf`, so the loop returns from the code it kept. A duty-cycle corrector trims the output stage.

```
             +-----+ up/dn +------+  vf   +-------------+   q1   +-----------------+
  ref ------>| PFD |------>| pump |--+--->| comparator  |------->| logic           |
        +--->|     |       | +buf |  |    | (auto-zero) |        | tracking counter|
        |    +-----+       +------+  |    +-------------+        | presets         |
        |                         filter        ^ vdac           +-----------------+
        |                         R C1 C2       |                  | row/col/lsb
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

The analog blocks are xschem schematics (`cells/`) with hand-written SPICE above them (`spice/`). The logic is SystemVerilog (`rtl/`), co-simulated in ngspice through `d_cosim` and Icarus, and reaches the analog only through the kit's BUFx2 cell. The first cut holds the tracking counter and the presets; band search, duty trim, standby, lock detection and the register block are not built yet (see `signoff/pending`).

## Results

Every figure below is from the transistor schematics (pre-layout, with junction areas on our own devices but none on the kit's buffer cells, and 0.15 fF on every local net). No figure comes from the model yet, and there is no layout.

| Figure | Value | Corner | Run |
|---|---|---|---|
| Output range, band 0 at code 0 to band 7 at code 1023 | 1.650 to 5.987 GHz | typical | `vco` bench in the CI run of 2026-12-20 (`make test` in a clean clone) |
| | 1.912 to 5.223 GHz | slow | the same CI run |
| | 1.697 to 6.341 GHz | fast | the same CI run |
| Least overlap of adjacent bands | 19.26 %, 17.15 %, 21.91 % | typical, slow, fast | the same `vco` runs |
| `vdac` at codes 0 and 1023 | 196.2 and 424.7 mV | typical | the same `vco` run |
| | 231.6 and 477.0 mV | slow | the same `vco` run |
| | 172.2 and 373.2 mV | fast | the same `vco` run |
| Bands oscillating at codes 0, 512 and 1023 | 24 of 24 | every corner | the same `vco` runs |
| Ring gain in band 3 | 0.722 MHz per LSB | typical | the same `vco` run |
| Loop locked (phase error within 10 ps and code within 2 LSB of the median over the last 32 of 60 settling cycles) | 1 | typical | `loop` bench in `.ci/run` on a clean clone of commit f53e11b, 2026-12-21 |
| Mean phase error over those 32 cycles | -0.98 ps (2.47 ps pp) | typical | the same run |
| Settled code, from preset 328 in band 3 | 329 | typical | the same run |
| Code move in 4 cycles started at +10 ps and at -10 ps | +2 and -1 | typical | the same run |
| Ring frequency at 50 steps a cycle against 200 | -0.192 % | typical | the same run |
| 25 cycles at 200 steps a cycle, from code 320: deterministic jitter, mean phase error, duty, code range | 1.96 ps pp, +0.45 ps, 50.55 %, 319 to 321 | typical | the same run |
| Loop locked | 1 (mean phase error -3.32 ps, 6.23 ps pp, code 373 from preset 373 in band 4) | slow | the same CI run |
| Code move in 4 cycles started at +10 ps and at -10 ps | +2 and -1 | slow | the same CI run |
| 25 cycles at 200 steps a cycle, from code 362: deterministic jitter, mean phase error, duty, code range | 2.99 ps pp, +1.22 ps, 50.74 %, 362 to 363 | slow | the same CI run |
| Loop | no operating point, no run | fast | the same CI run |

The whole loop locks at typical and slow on transistors, every analog block a schematic and the counter in SystemVerilog, and the 25-cycle run at each meets the specification's deterministic jitter. The locked run starts from open runs at its own step of 200 a ring cycle, because at 50 steps the ring runs about 0.2 % slower, which is 9 LSB at typical (see the note on the locked run). The slow corner locks since the PFD's output stage was rebuilt for the pump's switch gates. At fast the whole deck still has no operating point. That, like every row of the specification not met yet, stands in `signoff/pending`.

## Run cost

The loop bench prints the points and CPU seconds of every ngspice run. In the CI run above, at typical:

| Run | Points | CPU (s) |
|---|---|---|
| operating point | | 27.0 |
| gain fit at code 384 (14 ns, 50 steps a ring cycle) | 3,062 | 148.8 |
| gain fit at code 640 (14 ns, 50 steps) | 3,062 | 151.0 |
| open run at the preset code (14 ns, 50 steps) | 3,062 | 135.4 |
| open run at the preset code (14 ns, 200 steps) | 10,299 | 381.3 |
| open run at the locked run's start code (14 ns, 200 steps) | 10,299 | 371.2 |
| settling run, 60 cycles at 50 steps | 55,768 | 2,551.5 |
| sign run from +10 ps, 4 cycles at 50 steps | 5,101 | 214.7 |
| sign run from -10 ps, 4 cycles at 50 steps | 5,080 | 216.8 |
| locked run, 25 cycles at 200 steps | 79,280 | 3,058.1 |
| total | | 7,255.8 (121 minutes) |

The settling chain (gain fits, open run, settling and sign runs) and the locked chain (the two open runs at 200 steps and the locked run) run side by side, so the bench took 72 minutes of wall time at typical. The slow corner's runs are longer, because the ring runs at 4.0 GHz.

The budgets of the giga-retain architecture (section Budgets) allow the loop bench 40 minutes of CPU at a corner. The whole deck needs about 40 ms a point, three times the estimate there, and 91 % of that is the evaluation of its 992 BSIM-CMG FinFETs (ngspice rusage over 8 ns of the settling deck), so the bench is over budget (`loop_cpu_budget` in `signoff/pending`). `.ci/run` on a clean clone of commit f53e11b took 4,861 s (81 minutes) of wall time on 8 cores, against an aim of 60 minutes and a limit of 120. In that run the `vco` bench, which shares the cores with the loop's runs, ran into its wall-clock time-out of 10 minutes at all three corners, so its time-out is now 30 minutes; its CPU, about 8.5 minutes a corner, stays within the plan's 10. With that time-out, `.ci/run` on a clean clone of commit 7d0a296 took 4,567 s (76 minutes), the slowest `vco` corner 10.4 minutes of wall time, and the sign-off ended SIGNOFF OPEN with 4 of 20 specification items passed (`range_low`, `range_high`, `band_overlap`, `lock_typical`) and every other row open in `signoff/pending`. That run printed the same loop figures as the one above.

The specification's rows that are not met yet, and every part not built yet, stand in `signoff/pending` with their reasons. CI prints that list before the sign-off run.

## Commands

| Command | What it does |
|---|---|
| `make` | netlists the schematics, writes the kit buffer's transistor view, compiles the co-simulation image |
| `make loop CORNER=typical` | closed loop on transistors at `typical`, `slow` or `fast`; prints lock, static phase error, deterministic jitter and duty |
| `make bench BLOCK=vco CORNER=slow` | one bench at one corner (`vco`, `pump`, `pfd`, `divider`, `cmp`, `dacsweep`, `duty`, `loop`) |
| `make kat` | known-answer tests of the measurement code and the logic testbench |
| `make test` | the CI command: `make kat`, the pending list, then `signoff run signoff/giga_retain.toml` |

`.ci/run` installs what it needs, builds everything from source in a clean `build/` and runs `make test`.

## Tools

The project needs these tools on the PATH:

- `signoff`, the sign-off command of this machine. It judges every row of the specification from the benches' printed figures. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
- ngspice 45 with the OSDI BSIM-CMG model of the kit, and its `d_cosim` code model.
- Icarus Verilog 13 (`iverilog`, `vvp`, and the `ivlng` library that `d_cosim` loads).
- xschem, for netlisting.
- Tcl 8.6 with tcllib, and GNU make.
- The ASAP7 kit under `$PDK_ROOT` (models and the standard-cell CDL netlist).

## Documents

- `doc/design_review.rst`: the design review's cases, their fixes and the runs that cover them.
- `doc/logic.md`: the logic, its co-simulation and the rules for the sequencer still to be built.
- `doc/measurement.md`: how edge times, phase error, jitter, duty and lock are measured.
- `doc/notes/`: one note per design failure met on the way, with its cause and fix.
