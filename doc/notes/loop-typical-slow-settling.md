# The loop at typical did not settle in 60 cycles at the table's pump setting

The `loop` bench at typical ran with the rebuilt comparator and with the pump at the register block's reset setting for N = 14 and band 3, which is setting 0 (12.5 µA). The gain fit gave 0.7423 MHz per LSB in band 3 and a preset code of 741. The settling run (schematic, 50 steps a ring cycle, repeated at a trtol of 1 after the stop described in the note on the `fb` edge at the bridge) started 40 ps late and did not lock within its 60 cycles.

| Cycle | Phase error (ps) | Code |
|---|---|---|
| 1 | 40.1 | 741 |
| 5 | 50.4 | 738 |
| 12 | 67.8 | 741 |
| 24 | 75.8 | 743 |
| 36 | 71.5 | 743 |
| 48 | 55.8 | 745 |
| 60 | 43.1 | 745 |

The bench printed `locked` = 0, `settle_error_ps` = 60.56 (mean over the last 32 cycles), `settle_window_pp_ps` = 31.34 and `settle_code` = 744. The runs started at +10 ps and -10 ps (each repeated at a trtol of 1) both moved the code down, `code_move_plus` = -2 and `code_move_minus` = -2, so the correction sign was not shown either.

The phase error is `fb` minus `ref` at each rising reference edge, so `fb` stayed late throughout, and the loop pulled it back by about 1 ps a cycle over the last 30 cycles. In the first five cycles the code fell by 3 LSB although `fb` was late. The open-run `vf` note describes the same start with the old comparator, where the open run read `vdac` low. The loop runs recorded in the README settled at 25 µA.

## Cause

We have not measured it. Two causes fit what was seen, and short runs can tell them apart.

- The pump at 12.5 µA halves the loop gain of the plan's 25 µA, so the loop is slower and settles over more cycles than the bench allows. The model's bandwidth for this setting at typical would show it.
- The first-cycle fall of the code means that the comparator saw `vf` below `vdac` at the start. The rebuilt comparator kicks `vdac` by about 40 mV after every falling edge (see the note on the comparator step), which can move the `vdac` that the open runs read.
