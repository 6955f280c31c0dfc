# Logic and its co-simulation

The logic closes the digital half of the tracking loop and sequences the analog blocks. It is synthesisable SystemVerilog in `rtl/`, one module a file, under the top `giga_retain_logic`. Everything runs on the reference (`ref_clk` in the RTL, because `ref` is a SystemVerilog keyword) except the fb counter, which counts in its own domain. `standby_ctrl` and `regs` run on the free reference, and every other module runs on a clock gated by the kit's ICGx1 cell, so that the logic draws almost nothing in standby.

## Modules

| Module | Clock | Function |
|---|---|---|
| `giga_retain_logic` | | top: muxes between the presets and the calibrated path, pump setting lookup |
| `regs` | ref | register port, configuration, sticky flags, status |
| `standby_ctrl` | ref | sequencer: calibration start, settling, divider release, tracking, standby and power-down, rail step |
| `clock_gate` | ref | the kit's ICGx1_ASAP7_75t_R in synthesis (`SYNTHESIS` defined), a latch and an AND gate in simulation |
| `tracking_counter` | gated | 10-bit saturating up/down counter on q1 with the 32, 16, 8, 4, 2, 1 LSB gears, presets and the DAC decoder |
| `band_search` | gated | band calibration on fb counts, start code by interpolation, band step from a rail, `cal_fail` |
| `fb_counter` | fb, gated | 12-bit count of fb rising edges, handed over in Gray code on the falling edge of ref |
| `lock_detect` | gated | lock, loss of lock and the rail flag from the code window and the fb count |
| `autozero_schedule` | gated | `az_en` for both comparators, and a flag for a decision that follows two auto-zero phases |
| `duty_trim` | gated | 5-bit successive approximation of the duty trim on q2 |

The flops all reset asynchronously on `rst_n`. The only latch is the one in the clock gate's simulation model.

## Registers

The register port is synchronous to ref. A write presents `reg_address[3:0]`, `reg_write_data[15:0]` and `reg_write` before a rising edge, and `reg_read_data[15:0]` shows the addressed register combinationally. A write is taken whole or not at all. It is refused, and the `refused` flag is set, when it goes to an unused or read-only address, sets a bit outside the register's fields, or carries a value outside a field's range. A CONTROL write with `cal_start` set is also refused unless the sequencer takes the start on the next edge (see the calibration start table under Sequences), so a start is never taken and then lost.

| Address | Register | Bits | Field | Reset | Meaning |
|---|---|---|---|---|---|
| 0x0 | CONTROL | 0 | cal_start | 0 | 1 starts a calibration (reads 0) |
| | | 1 | standby | 0 | 1 requests standby, 0 wakes |
| | | 2 | clear | 0 | 1 clears the `refused` and `lost` flags (reads 0) |
| | | 3 | power_down | 0 | 1 requests standby with `pd`, 0 wakes |
| 0x1 | MODE | 1:0 | mode | 1 | 0, 1, 2 for N = 12, 14, 16, taken at the next calibration start |
| 0x2 | BAND | 2:0 | band | 3 | band used when the override is set |
| | | 3 | band_override | 0 | 1 skips the band search |
| 0x3 | CODE | 9:0 | code | 512 | start code used when the override is set |
| | | 10 | code_override | 0 | 1 replaces the interpolated start code |
| 0x4 | TRIM | 4:0 | trim | 16 | duty trim used when the override is set |
| | | 5 | trim_override | 0 | 1 skips the duty search |
| 0x5 | GEAR | 2:0 | start_gear | 5 | first gear of every acquisition, 0 to 5 (1, 2 to 32 LSB) |
| 0x6 | LOCK_COUNT | 9:0 | lock_count | 128 | reference cycles in a lock window, 16 to 1023 |
| 0x7 | LOCK_WINDOW | 2:0 | lock_window | 2 | allowed code excursion in a window, ±1 to ±7 LSB |
| 0x8 | DUTY_STEP | 7:0 | duty_step | 36 | detector settling time of a trim step in reference cycles, 8 to 255 |
| 0x9 | SETTLE | 11:0 | settle | 1024 | cycles for `vf` to settle through `hold` before the gears, 16 to 4095 |
| 0xA | PUMP_N12 | 15:0 | icp by band | from the pump table | pump setting of band b at bits 2b+1:2b, N = 12 |
| 0xB | PUMP_N14 | 15:0 | icp by band | from the pump table | the same for N = 14 |
| 0xC | PUMP_N16 | 15:0 | icp by band | from the pump table | the same for N = 16 |
| 0xD | STATUS | 0 | lock | 0 | lock flag |
| | | 1 | cal_fail | 0 | the target lies outside every band counted |
| | | 2 | refused | 0 | a write was refused since the last clear |
| | | 3 | lost | 0 | loss of lock since the last clear |
| | | 4 | asleep | 0 | standby or power-down reached |
| | | 5 | busy | 0 | calibration, settling, standby entry, wake or duty search running |
| | | 8:6 | band | 3 | band in use |
| | | 13:9 | trim | 16 | trim in use |
| 0xE | CODE_STATUS | 9:0 | code | 512 | DAC code |
| | | 12:10 | gear | 0 | gear of the tracking counter |

`rtl/pump_table.svh` gives the reset values of PUMP_N12 to PUMP_N16, and the model's generator writes it from its fit. The sequencer drives `icp` from the register of the calibrated mode and the band in use, so a write takes effect on the next cycle. The table's unpacked array parameter needs a SystemVerilog front end that takes one (`read_slang` in yosys). Icarus 13 and yosys's own `read_verilog` do not, so Icarus builds read a flat copy (see the note on the pump table). The RTL also goes through `read_slang` and a generic `synth` in yosys outside any flow, with the kit's ICG cell as a black box. On commit aba84f7 it gave no error, no latch and no problem in `check`: 2,796 cells, 443 of them flops, and the one ICG cell.

## Sequences

### Calibration

After reset the calibrated path waits with the divider held, the pump off and the code at 512 until CONTROL.cal_start is written. A calibration start takes the mode, closes `hold` so that `vf` follows `vdac`, keeps the pump off and releases the divider. Each count sets a band and a code, waits 4 cycles and counts fb edges over 256 reference cycles. At the target the count is 256 in every mode.

1. A binary search over the three band bits at code 512 keeps a bit when the count is at most 256.
2. The chosen band is counted again at code 512 with its neighbour on the target's side, and the one whose count lies nearer 256 is kept.
3. The kept band is counted at codes 0 and 1023. If 256 lies between the two counts, the start code is 1024 (256 - count at 0) / (count at 1023 - count at 0), clamped to 1023.
4. Otherwise the other band of step 2 is counted in the same way, and then every band not yet counted, lowest first. Bands that are out of order on a die can hide the target from the binary search, and this finds it. `cal_fail` is set only when no band reaches the target, and the sequencer then returns to idle with the pump off.

A band override skips steps 1, 2 and 4, and a code override replaces the interpolated code. With both set nothing is counted.

A start is taken only where the sequencer can act on it on the next edge. Everywhere else the CONTROL write is refused whole, so the `refused` flag rises, and CONTROL keeps its `standby` and `power_down` bits.

| Sequencer at the write | CONTROL write with `cal_start` | STATUS after the write |
|---|---|---|
| idle: after reset, after `cal_fail`, or back from a standby taken in idle | taken, calibration from the next edge | busy = 1 from the next edge |
| tracking, with no duty search running or due | taken, the loop opens on the next edge | busy = 1 from the next edge |
| tracking, from the edge that starts the duty search to the edge that ends it | refused, the loop keeps tracking | refused = 1, busy = 1 |
| calibration, settling, alignment or rail step | refused | refused = 1, busy = 1 |
| a standby or power-down request standing, from the edge that takes its write to the end of the wake | refused, the request goes on | refused = 1, asleep or busy as the sequence stands |
| any, with `standby` or `power_down` set in the same write | refused | refused = 1 |
| presets path | refused | refused = 1 |

The duty search runs on the ring that a calibration would retune, so a start waits for it. A start beside a standby request would leave the sequencer with two orders on one edge, and the standby would win, so the write is refused rather than half taken.

### Cold start

After the calibration the start code is loaded with `hold` closed, the pump off, the divider held in reset and the counter frozen, for the SETTLE register's 1024 cycles. `vf` starts near 0 V at power-up, and raising C1 to about 0.3 V with the pump alone takes about 200 cycles, longer than the gears last, so the tracker would fall behind. Through `hold` the filter settles with a time constant of at most about 1 µs (the design review's R11 estimate), so 1024 cycles leave a few LSB at most, which the first gear absorbs.

The acquisition then starts on one edge (ALIGN): `div_rst` and `hold` are released together, the tracking counter takes the GEAR register's first gear, the PFD is enabled on the following falling edge and the counter counts from the second rising edge after that. The divider's first fb edge comes about one reference period after its release, near the next rising ref edge. The analog divider retimes the release to its own ÷2 output. The gears run 32 cycles each and end in 1-LSB tracking. The duty search starts once lock is first asserted, unless the trim override is set.

### Lock detection

`lock_detect` works in windows of LOCK_COUNT cycles, while the counter tracks at 1 LSB. A window is good when the code spans at most twice LOCK_WINDOW and the fb count differs from LOCK_COUNT by at most 1. One good window asserts lock. In lock, a count error of 2 or more, or two windows in a row with too wide a code span, drop lock, set `lost` and restart the gears from the present code. One wide window is forgiven, because comparator noise can push a single window over.

The window must be set from the comparator's measured noise (design review R14). With the 1.03 LSB rms of the model's typical parameter file, a scratch run of the logic bench's harness (four mismatch seeds, 12,800 cycles each, window ±7, model plant) saw the code span 3 to 6 LSB over a 128-cycle window, 5 in most windows, so the reset value of ±2 drops lock within a few windows. We set LOCK_WINDOW to three times the noise in LSB, rounded up and at least 2, which gives ±4 at typical.

fb is counted in its own domain by a binary counter with a registered Gray copy. The Gray count is sampled on the falling edge of ref, which in lock is half a period away from every fb edge, and decoded on the next rising edge. A sample taken during an fb edge is off by at most one count.

### Rail band step

A code at 0 or 1023 during 1-LSB tracking steps the band, whatever the lock flag says. The pump stops, `hold` closes and the neighbouring band (up from the top rail, down from the bottom) is counted at codes 0 and 1023. The start code of equal frequency follows from those counts as in a calibration, and the sequence continues as a cold start: settling through `hold` with the counter frozen, then the gears. If the neighbour does not reach the target, a full calibration runs. A step is needed because a warming die can push a locked code to the rail, and stepping the band with the code left at the rail would move the output by about half a band, far beyond what a 1-LSB tracker follows. Adjacent bands overlap by 33.73, 33.53 and 36.32 % of a band's span at typical, slow and fast, and by at least 26.14 % over eight mismatch seeds at typical (`vco` bench, schematic, the runs in the ring's design note), so the step lands well inside the next band. The band override does not stop a rail step.

### Standby and power-down

A standby request is taken in tracking, once any duty search has ended. The counter freezes on the edge that takes it and the PFD is disabled on the falling edge after. `hold` closes two rising edges later, `sleep` and `div_rst` rise on the next edge and the clock gate closes on the one after, by which time `az_en` has fallen. The code, band and trim stay in their flops. A lock flag already set falls on the edge after the one that takes the request, and a lock window that closes on that edge cannot set it, because the loop stops there.

Exit opens the clock gate and releases `sleep` on one edge, with `hold` closed and the divider held. After 16 cycles, and at least two auto-zero phases, the acquisition starts on one edge as at cold start, so standby exit always runs the full gear sequence.

POWER_DOWN asserts `pd` with `sleep` in the same state, and `pd` is never asserted without `sleep`. It also turns the DAC off, so `vf` is lost, and the exit settles `vf` through `hold` for the SETTLE register's cycles, with the code held at entry, before the acquisition. Any cycle of `pd` counts, so a power-down request that is withdrawn one edge after `pd` rose still settles `vf` on the exit. A request withdrawn before the power-off edge never raises `pd` and needs no settling.

Where the request is taken depends on the sequencer's state when it is written:

| Sequencer at the request | What follows | STATUS |
|---|---|---|
| idle, calibrated path (before any calibration, or after `cal_fail`) | entry at once as above, with the pump off and the code where it stands (512 after reset). The exit wakes and auto-zeroes as above and returns to idle with the pump off and the divider held, and no lock | busy = 1 during entry and wake, asleep = 1 while asleep |
| calibration, settling or alignment | the request waits and is taken on the first edge in tracking, before lock. A duty search still due runs after the relock that follows the exit | busy = 1 until taken |
| tracking, duty search running | the request waits for the search to end | busy = 1 until the search ends |
| tracking | taken on the next edge | busy = 1 during entry and wake, asleep = 1 while asleep |
| idle, presets path | the request waits for tracking | |

Standby before any calibration puts the analog to sleep, because a block that waits for its first calibration with the ring, comparators and bias running draws active power for nothing. A calibration start is refused until the exit has ended (see the calibration start table).

### Duty trim

The search is MSB first from code 0. For each bit k from 4 down to 0 it sets bit k on the result, holds `az_en` low for DUTY_STEP cycles while the detector settles, lets both comparators auto-zero for two low phases and reads q2 on the next rising edge, which holds comparator 2's decision from the falling edge before. Bit k is cleared again if q2 = 1 (duty above 50 %). The DUTY_STEP reset value, 36 cycles or 144 ns, covers five detector time constants at the slow corner (133 ns to 1 % in the `duty` bench). Holding `az_en` low during the wait keeps comparator 2 from pulling `detp` and `detn` toward each other every cycle, and the tracking comparator keeps its stored offset meanwhile.

### Presets path

With the `bypass` input high the logic starts from its preset inputs, as the loop bench needs. The code flops reset to 512 and take the preset on every rising edge after release, the PFD is enabled on the falling edge after `start` rising edges (never with `track` = 0), and the counter counts from the second rising edge after that in the preset gear. Band, trim, pump setting and divider select follow the presets, and an `nsel` of 3 selects N = 16, since the divider has no fourth ratio. `div_rst` follows `rst_n` without retiming, because the loop bench times the divider release itself. Lock detection, loss of lock and standby work as in the calibrated path, with the GEAR register's first gear after a standby exit or a loss of lock. A rail only drops lock, and calibration starts are refused.

The code flops reset to 512 and not to the preset, because a preset-valued asynchronous reset would need set-and-reset flops and recovery checks on the preset paths.

## Co-simulation

`cosim_wrapper` is the top for Icarus (`make cosim` builds `build/cosim/logic.vvp`). It ties `bypass` high, reads the presets from plusargs, and issues the standby writes itself. The plusargs reach `$value$plusargs` unchanged as the elements of the deck's `sim_args` after the image.

| Plusarg | Default | Meaning |
|---|---|---|
| +band= | 3 | oscillator band |
| +code= | 512 | DAC code |
| +trim= | 16 | duty trim |
| +icp= | 1 | pump current (25 µA) |
| +nsel= | 1 | 0, 1, 2 for N = 12, 14, 16 |
| +gear= | 0 | start gear, 5 for 32 LSB, 0 for plain 1-LSB tracking |
| +track= | 1 | 0 keeps the PFD disabled |
| +start= | 4 | rising reference edges from release to the PFD enable |
| +standby= | 0 | rising edge after the reset release on which standby is requested, 0 for never |
| +wake= | 0 | rising edge after the reset release on which standby is released, 0 for never |

A deck defines the model `giga_logic` and includes `spice/logic.spice`:

```
.model giga_logic d_cosim simulation="ivlng" delay=1p
+ sim_args=["/absolute/path/build/cosim/logic.vvp" "+code=600" "+gear=5"]
```

The path must be absolute because ngspice runs in the bench's own folder, and d_cosim's delay defaults to 1 ns.

| Vector | Bits |
|---|---|
| din[4:0] | fb, q2, q1, rst_n, ref |
| dout0[16:0] | lsb[4:0], col[7:0], row[3:0] |
| dout1[18:0] | lock, div_rst, az_en, hold, pfd_en, pd, sleep, sel[1:0], icp[1:0], trim[4:0], band[2:0] |

d_cosim hands vector element 0 to the most significant bit of the first port, so the instance in `spice/logic.spice` lists its nodes from din[4] and from dout0[16] downward. Every port of the wrapper must stay within 32 bits (see the note on the port width). `spice/logic.spice` passes each of the five inputs through a kit BUFx2 and an adc_bridge at vdd/2, and each output through a dac_bridge (10 ps edges) and a kit BUFx2, so the analog blocks see only kit buffers. The lock flag drives no block and ends on a node of its own, `xlogic.lock`, for benches to probe. `spice/pll_core.spice` brings the divider output out as its port `fb`, and `spice/giga_retain.spice` wires it to the logic, so inside `giga_retain` the node is `fb` (for example `xpll.fb` in the loop deck) and no longer `xcore.fb`.

Two scratch decks checked the co-simulation path of commit 4041eb9 at typical (TT, 0.7 V, 25 °C) with the kit's transistor view of the buffer, every input driven from a source through 200 Ω with 20 ps edges, fb from a 250 MHz pulse 300 ps after each reference edge, 1 fF on every output and a 10 ps maximum step. Both used the plusargs +code=600 +gear=0 +start=4.

| Run | Result |
|---|---|
| q1 = 1 until 59 ns, +standby=20 +wake=30, 240 ns | preset 600 on the first edge, counting from the sixth, 600 to 610 and back to 604. The PFD went off on the falling edge after the request was taken, `hold` closed two rising edges later, `sleep` and `div_rst` rose on the next edge and `az_en` fell on the one after. After the wake write `sleep` fell on the next edge, 18 edges later `hold` and `div_rst` fell together, and the gears then stepped 32 LSB. 25,746 points, 84 s of CPU |
| q1 alternating, 640 ns | code alternating 600 and 601, lock asserted on the 135th rising edge after the reset release, so the fb count through its buffer and bridge matched the window. 70,078 points, 235 s of CPU |

The same decks with kit BUFx2 drivers on the inputs stopped with "timestep too small" within 20 ns, with the first-cut logic as well (see the note on the scratch deck drivers).

## Tests

`tclsh tests/logic/run.tcl` (part of `make kat`) compiles and runs three Icarus testbenches and exits non-zero on any failure.

- `tests/logic/logic_tb.sv` drives the presets path: reset values and unknown outputs, the start count and the falling-edge enable, the first count on the second rising edge, ten cycles of q = 1 raising the code by exactly 10, saturation at both rails, the gear sequence 32, 16, 8, 4, 2, 1 over 32 cycles each, and the decoder against its definition at every code.
- `tests/logic/wrapper_tb.sv` drives `cosim_wrapper` through its input vector, as d_cosim does, with fb at the reference rate and the plusargs +band=5 +trim=9 +icp=2 +nsel=2 +code=600 +standby=200 +wake=210. It checks the presets on the output vector, lock from the fb count, `sleep` on the fourth edge after the standby write and its release on the edge after the wake write, and tracking again after the exit.
- `tests/logic/reset_tb.sv` is the reset test. It applies `rst_n` with no clock and every input unknown, then runs the clock in reset, releases it and runs 2,000 cycles with a calibration start, in the presets path and the calibrated path. Every output bit is checked at every clock edge and counted in `unknown_outputs`.

The `logic` bench (`make logic`, `tests/logic/bench.tcl`) runs the three testbenches and the cocotb bench, and prints `failures` (the directed testbenches' failures and the cocotb cases that fail and are not listed misses), `unknown_outputs` (the reset test's and the directed testbenches') and `cpu_s`. It fails when any part cannot run.

The cocotb bench (`tests/logic/test_logic.py`, cocotb 2.1 under Icarus) closes the loop around the model's plant (`model/plant.py`) through `tests/logic/harness.py`. Each reference cycle the harness reads the logic's outputs 1 ps after the rising edge, runs one plant cycle, and drives q1 and q2 at the falling edge and fb at the plant's edge times. An fb edge within the first picosecond of a cycle is moved to 1 ps. The parameters are the model's `tests/cases/model_parameters_typical.json` (and the slow and fast files for their own cases), with the comparator's offset and noise from the file. Cases that fail and are listed with a reason in `tests/logic/misses` are printed as listed misses and counted in `listed_misses`.

Every plant case but the synthetic ones sets LOCK_WINDOW from the file's noise first, as described under lock detection, and the harness fails a case outright if `pd` is ever high without `sleep`, or `sleep` high with `hold` open or the PFD enabled. The cases and their results, from `signoff sim signoff/giga_retain.toml logic` on commit 68c8a23 (RTL against the model's plant, typical parameters unless named):

| Case | What must hold | Result |
|---|---|---|
| cold_start | calibration from `vf` = 0 V at 3.5 GHz, 1024 settling cycles with the code frozen, lock clear of the rails, phase error under 50 ps and ring within 0.2 % over the last 64 cycles | lock 3,151 cycles after the start, band 3 code 313, `vf` 0.2 LSB from `vdac` when `hold` opened |
| target_in_band (15 cases) | each mode's target at 1.00, 1.03, 1.06, 1.09 and 1.11 of the nearest band's centre (band table scaled), lock at least 32 LSB from either rail (R3) | all lock, codes 166 to 897 |
| cold_start_corner (slow, fast) | cold start at 4.0 GHz with the slow file and 3.0 GHz with the fast file | band 4 code 348, band 2 code 607 |
| band_gap | target in a gap between bands 3 and 4, `cal_fail` and no lock (R3) | `cal_fail` after 6,467 cycles, pump never on |
| bands_out_of_order | band 4 at 0.93 of band 3, target in band 3 alone (R13) | lock in band 3 after the sweep, 5,751 cycles |
| bands_nearly_equal | band 4 at 0.99 of band 3 (R13) | lock in band 4 code 667 |
| rail_band_step | ring slowed 0.002 % a cycle in lock until the code reaches 1023, band step with the loop opened at once and band and code still while `vf` settles (case 11) | band 3 to 4, relock at code 216, 2,108 cycles after the rail |
| standby_at_first_lock (calibrated, presets) | a standby request taken on the edge that closes the first good lock window leaves lock low from that edge on, and the exit relocks | lock stayed low (windows closing on edges 1,326 and 137), relock 310 cycles after the exit write |
| standby (N = 12, 14, 16) | entry order, code kept, `vf` within 1 LSB of `vdac` in standby, exit order with two auto-zero phases before `hold` opens, relock (R10, R11, case 12) | codes kept, lock flag 1.24 µs after the exit write, phase error within 10 ps for good from 1.75 to 2.26 µs |
| gears_after_standby | 32 steps each of 32, 16, 8, 4 and 2 LSB after the exit, then 1 LSB (R7) | as required |
| power_down | `pd` with `sleep`, 1024 cycles of `hold` closed after the wake, relock | lock 1,591 cycles after the exit write |
| power_down_pulse (9 cases) | a power-down request of 1 to 3 cycles that the sequencer first sees on the close, power-off or asleep edge of a standby entry, exit at once: `pd` high for the cycles expected, after any `pd` the full SETTLE count with the entry code and `vf` within 1 LSB of `vdac` when `hold` opens, without `pd` no settling and the entry code | `pd` high 0 to 3 cycles. Every case with `pd` settled for 1,025 cycles and ended 0.02 to 0.03 LSB below `vdac`, the one without (close edge, 1 cycle) skipped settling at +4.30 LSB |
| reference_lost | ref stopped for 1 µs while fb runs on: loss of lock, relock | lock lost on the first window, relock 419 cycles after ref returned |
| frequency_error | fb 1 % fast with the code held must drop lock and set `lost` (R5) | lock lost 258 cycles after the change |
| gray_count | fb = ref + δ, δ alternating -2, 0 and +2 ps, lock held over 10,000 cycles (R5) | held |
| comparator_noise (seeds 1 to 4) | comparator offset and noise of the file, lock held over 5,000 cycles (R14) | held on every seed, code within 309 to 316 |
| duty_trim_low_end, duty_trim_high_end | duty 15 % above or below 50 % at every code: trials 16, 8, 4, 2, 1 to 0, and 16, 24, 28, 30, 31 | as required, each trial with at least 36 cycles of `az_en` low and two high |
| duty_trim_middle | duty of the file: the result within one step of 50 % | trim 15 at 49.86 % |
| bad_writes | reset value of every register, 19 out-of-range, reserved-bit, read-only and unused writes refused whole and flagged, 9 writes at the range ends taken, a start while calibrating refused with its standby bit | as required |
| pump_table | `icp` and `sel` follow the pump register of the calibrated mode and band, a mode write waits for the next start | as required |
| cal_start_in_duty_search (first, middle, last, after) | a start written on the edge that starts the duty search, in its middle or on its last decision is refused and flagged with the loop tracking and locked, and one on the edge after is taken | the three refused with trim 15 at the end, the fourth taken and locked 1,317 cycles later |
| cal_start_in_standby (entry, asleep, power_down, wake) | a start on the edge that takes a standby request, while asleep, in power-down or during the wake is refused, CONTROL keeps the request, no calibration runs and the acquisition starts from the entry code | all refused, relock 306 to 309 cycles after the exit write, 1,334 after the power-down |
| standby_before_calibration (standby, power_down) | a request before any calibration: `hold`, `sleep` and the clock gate in order, `pd` with power-down, code 512, divider held, asleep = 1 and busy = 0, a start refused. The exit auto-zeroes twice and returns to idle with the pump off, the divider held and no lock, and a calibration then locks | asleep 4 cycles after the write, `hold` open 19 cycles after the exit write, lock 1,319 cycles after the start |
| standby_before_tracking (calibrated, presets) | a request written in settling, or in idle of the presets path, keeps the analog awake and is taken on the first edge in tracking before lock, and in the calibrated path the duty search runs after the relock | taken 926 and 42 cycles after the write, relock 309 cycles after the exit write |
| cal_start_before_calibration | a start with standby, power-down or both in the same write is refused before calibration and in tracking, and a plain start is taken | as required, lock 3,150 cycles after the start |
| reset_in_acquisition | a reset in gear 3 returns every output to its reset value, then calibration locks | as required |
| count_up_ten | q = 1 for 10 cycles raises the code by 10, q = 0 for 10 lowers it by 10 (R2) | 596 to 606 and back |

In that run the bench printed `failures = 0`, `unknown_outputs = 0` and `listed_misses = 0` over 65 cocotb cases, with 8,100 output checks in the reset test, and took 54.5 s of CPU. The plant's cases run noise on, from the seed's fixed generator, so every run gives the same figures.

`tests/faults/logic_count_tolerance.patch` is a deliberate bug for the logic bench: `lock_detect` takes a count error of 2 as good. Applied to a copy of the project, it made `frequency_error` fail ("loss of lock at a 1 % error did not happen within 1024 cycles") and left every other case passing.

## Layout flow

The logic goes through the stock OpenROAD flow for the asap7 platform from `flow/config.mk`, with `flow/giga_retain_logic.sdc` in ps and fF. The `flow` bench (`benches/flow.tcl`, also run by `make logic`) starts it from the RTL in `build/flow/` as `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` on two cores, then times and measures the routed layout in openroad sessions of its own.

### Settings

- The RTL is read by the slang front end, which takes the pump table's unpacked array parameter and defines `SYNTHESIS`, so `clock_gate` becomes the kit's ICGx1_ASAP7_75t_R with SE tied low. The first synthesis gave 3,124 cells, 442 of them flops, and the one ICG cell.
- Synthesis uses the WC Liberty (CORNER = WC). Placement, the clock tree and routing repair against both the WC and the BC lists (CORNERS = WC BC), with 20 ps of setup and hold margin.
- The floorplan is square at 45 % utilization with a 2 µm margin and a placement density of 0.60. The routed die is 34.6 µm on a side.

### Constraints

| Item | Value | Reason |
|---|---|---|
| `ref` | 4000 ps on `ref_clk` | the 250 MHz reference |
| `fb` | 1400 ps on `fb` | the fastest band at code 1023 and N = 12 reaches about 670 MHz at the fast corner during a band search |
| uncertainty | 20 ps setup, 10 ps hold | |
| fb to ref | max delay 1400 ps without clock latency, no hold check | the Gray count must settle within one fb period so that a sample sees at most one changing bit |
| `rst_n` to the fb domain | false path | the divider is held in reset while `rst_n` releases, so fb has no edge near the release |
| data inputs | 40 to 800 ps after the rising ref edge | |
| `q1`, `q2` | 40 to 400 ps after the falling ref edge | the comparators decide on the falling edge |
| outputs | 0 to 800 ps before the rising ref edge, 2 fF | |

### Figures

The bench reads `violations` from the detailed router's last count, checked against the markers in its DRC report, plus the nets of the final antenna check. It then loads the final database and the flow's extracted parasitics once for each corner, with only that corner's Liberty, sets 5 % early and late derates on cells and nets, and takes the worst setup and hold slack. `setup_slack_ns` and `hold_slack_ns` are the worse of the two corners. Cell count and area leave out tap and fill cells.

Power comes from `report_power` at the TT Liberty. In the active case `fb` runs at the reference rate as in lock, data inputs make 0.1 transitions per reference cycle and `q1`, which dithers while tracking, 0.5. In standby the gated clock and `fb` are stopped (each is given a 1 ms clock) and every data input is still, while `ref` keeps running into `standby_ctrl`, `regs` and the clock gate.

Figures of the run `flow_sim` (`signoff sim signoff/giga_retain.toml flow`) on commit 1f25c2f, all from the routed layout. The run `flow_sim3`, with the bench's readers moved to `tcl/flowreport.tcl` (commit dc5e054), printed the same figures with 885 s of CPU in 12 minutes.

| Figure | Value |
|---|---|
| `violations` | 0 |
| `setup_slack_ns`, slow and fast | 0.6391, 0.9764 |
| `hold_slack_ns`, slow and fast | 0.0073, 0.0111 |
| `cell_count` | 3,911 |
| `area_um2` | 477.23 |
| `active_power_mw` | 0.186 |
| `standby_power_mw` | 0.103 |
| CPU | 862 s, 11 min of wall time on a shared machine |

The worst setup path is the fb counter's 12-bit increment in the fb domain. The worst hold slack is at the slow corner.

In standby about 0.10 mW remains, almost all of it in the reference's clock tree into `regs` and `standby_ctrl` and in their flops, which design review R10 leaves ungated. With the `power` bench's transistor figure of 0.189 mW at typical (schematic, without the logic), the standby total is about 0.29 mW.

`tests/faults/flow_router_stopped.patch` is a deliberate layout bug for the flow bench: the detailed router stops after its second iteration. Applied to a copy of the project, it made the run `flow_fault_sim` print `violations = 111` and flow_routing fail, with both slack rows still met (see the note on the layout fault).
