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

Every figure below is from the transistor schematics (pre-layout, with junction areas and 0.15 fF on every local net). No figure comes from the model yet, and there is no layout.

| Figure | Value | Corner | Run |
|---|---|---|---|
| Output range, band 0 at code 0 to band 7 at code 1023 | 1.650 to 5.987 GHz | typical | `make bench BLOCK=vco CORNER=typical` |
| | 1.919 to 5.229 GHz | slow | `make bench BLOCK=vco CORNER=slow` |
| | 1.697 to 6.341 GHz | fast | `make bench BLOCK=vco CORNER=fast` |
| Least overlap of adjacent bands | 19.26 %, 17.90 %, 21.91 % | typical, slow, fast | the same `vco` runs |
| `vdac` at codes 0 and 1023 | 196.2 and 424.7 mV | typical | the same `vco` run |
| | 234.3 and 480.7 mV | slow | the same `vco` run |
| | 172.2 and 373.2 mV | fast | the same `vco` run |
| Bands oscillating at codes 0, 512 and 1023 | 24 of 24 | every corner | the same `vco` runs |
| Ring gain in band 3 | 0.722 MHz per LSB | typical | the same `vco` run |
| Loop locked (phase error within 10 ps and code within 2 LSB over the last 32 of 80 settling cycles) | 1 | typical | `loop` bench, development run of 2026-12-20 with 80 settling cycles |
| Mean phase error over those 32 cycles | -5.13 ps (2.02 ps pp) | typical | the same run |
| Settled code, from preset 328 in band 3 | 329 | typical | the same run |
| Code move in 4 cycles started at +10 ps and at -10 ps | +2 and -1 | typical | the same run |
| Loop locked | 0 (mean phase error -10.39 ps, 2.90 ps pp, over the last 32 cycles) | slow | `loop` bench, development run of 2026-12-20 with 80 settling cycles |
| Code move in 4 cycles started at +10 ps and at -10 ps | +2 and -1 | slow | the same run |
| Loop | no operating point, no run | fast | `loop` bench |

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
