# Phase-step comparison started the model away from its own DAC

The loop bench's `step_error_pct` read 359 % at typical against the settling run from the 40 ps step. The design review (case R18) traced most of it to the start: the run starts with `vf` at the transistor `vdac` of code 734 (361.21 mV), while the model put `vdac` on the straight line through codes 0 and 1023 (359.05 mV) and so started 9.7 LSB above its own DAC. The model's tracker then climbed about ten codes and drove the error to -115.6 ps.

## Cause

The compare copy of the DAC loses output resistance as `vdac` rises, so its LSB falls over the range and `vdac` bows above the straight line. The model bench's DAC deck measures codes 0, 512 and 1023 but wrote only the end codes into the parameter file. The trace gave an absolute `vf`, which the model could only set against its own straight `vdac`.

We ran the `dacsweep` bench (schematic, 75 codes, `idac` held at 0.3 V) at each corner on commit 9cedd26 and set two curves through its codes 0, 512 and 1023 against every measured code. The error is in the corner's mean LSB.

| Corner | Bow at code 512 (LSB) | Parabola, worst error (LSB) | Two straight segments, worst error (LSB) |
|---|---|---|---|
| typical | 19.4 | -1.4 at code 832 | -6.2 at code 768 |
| slow | 53.5 | -6.8 at code 800 | -19.9 at code 799 |
| fast | 12.7 | -0.1 at code 128 | -3.3 at code 255 |

The ring copy bows by only 1.2 to 2.4 LSB in that bench. In the model bench's DAC deck, which feeds `idac` into the ring's replica bias, it bows by 5.7, 10.5 and 4.6 LSB at typical, slow and fast. The ring's own frequencies at codes 0, 512 and 1023 already hold that bow.

## Fix

- The parameter file carries `vdac` and `idac` at codes 0, 512 and 1023 from the model bench's DAC deck, and the model puts both on the parabola through them. The linear loop's gain takes the parabola's slope at the operating code. The hand-entered case files now take their DAC entries from model bench runs at each corner.
- The settling trace carries `start_vf_minus_vdac_v` measured in the run, and `f_start_hz` and `k_hz_per_lsb` of the run's own ring. The model starts from its own `vdac` plus that offset, so its start no longer depends on how well its `vdac` fits at the start code.
- Each trace line holds the phase error and the code, and the model prints `step_code_error_lsb` beside `step_error_pct`.

We ran the model's report on the hand-entered files before (commit 23ba363) and after (commit 9f2b700). The new DAC entries and the parabola together moved the bandwidth by -1 to -4 % at typical, -12 to +20 % at slow (N = 12 sits at code 905 there, where the slope is lowest) and under 1 % at fast, and the phase margin by less than 1.5°. The pump table came out unchanged.

The loop bench has not been run with the new trace yet, so `step_error_pct` after the fix is not known. At slow the parabola still misses the DAC by up to 6.8 LSB, which a fourth measured code would remove.
