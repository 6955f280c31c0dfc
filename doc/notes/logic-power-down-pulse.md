# One cycle of pd skipped the settling of vf

`pd` turns the DAC off, so every power-down exit must settle `vf` through `hold` before the gears. A power-down request that was high on the power-off edge of a standby entry and gone on the next edge raised `pd` for one cycle, and the exit then went from WAKE straight to ALIGN.

The flag that sends the exit through SETTLE (`vf_lost`) was set only in ASLEEP, and only from the request bit on that edge. `pd` itself is set from the request on the power-off edge and again on every edge in ASLEEP. A request withdrawn between the two edges left `pd` high for one cycle and the flag clear.

The new `power_down_pulse` cases request power-down for 1 to 3 cycles around the close, power-off and asleep edges of a standby entry, and exit at once. Against the RTL before the fix, the power-off edge with 1 cycle and the close edge with 2 cycles gave `pd` high for one cycle and no cycle in SETTLE. A scratch rerun of the power-off case printed `vf` 0.49 LSB below `vdac` when `hold` opened, against 4.30 LSB above in the case without `pd`, so the one cycle of `pd` had moved `vf` 4.8 LSB down, and the gears started from there.

Fix: `vf_lost` is set on every edge on which `pd` is high, in any state, and cleared only where WAKE decides. All nine cases now pass: every case with `pd` spent 1,025 cycles in SETTLE and opened `hold` with `vf` within 0.03 LSB of `vdac`, and the case whose request was gone before the power-off edge raised no `pd` and skipped SETTLE (logic bench, commit 68c8a23).
