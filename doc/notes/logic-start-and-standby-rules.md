# Calibration starts taken and lost, and standby ignored before calibration

The logic document said that a calibration start is refused while the sequencer is busy. The RTL refused it only outside idle and tracking, and it ignored a standby request in idle. The new cases show four results against the RTL before the fix:

- A start during the duty search, which counts as busy, was taken and not flagged (`cal_start_in_duty_search`, first, middle and last). The calibration would then retune the ring under a running trim search.
- A start written on the edge on which the sequencer took a standby request passed the check in tracking and reached the sequencer in FREEZE, where it was dropped without a flag (`cal_start_in_standby`, entry). Because CONTROL is written whole, the same write also cleared the standby bit, so the standby ended as soon as it was reached.
- A start with the standby bit in the same write was taken (`cal_start_before_calibration`).
- A standby or power-down request before any calibration left the analog running, with no entry within 8 cycles (`standby_before_calibration`). The request waited for a calibration to reach tracking.

A start while asleep was already refused, although the sequencer is not busy there.

Fix: a start is taken only where the sequencer acts on it on the next edge. `standby_ctrl` decodes the edges on which it leaves idle or tracking, and its `cal_allowed` is low on them, while a duty search runs or is due, and while a standby request stands. `regs` also refuses a start that comes with `standby` or `power_down`, since the standby would win on that edge. In idle in the calibrated path a standby request now runs the normal entry, with the pump off and the divider held, and the exit returns to idle, because a block waiting for its first calibration should not draw active power. The logic document gives both rules in tables. All the cases above now pass, and `standby_before_tracking` shows that a request written during settling still waits for the first edge in tracking (logic bench, commit 68c8a23).
