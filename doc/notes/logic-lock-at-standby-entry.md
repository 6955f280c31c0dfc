# Lock raised on the edge that leaves tracking

A standby request taken on the edge that closed the first good lock window raised `lock` for one cycle, with the counter already frozen and the pump about to stop.

`lock_detect` judges a window on the edge that ends it, as long as its `active` input was high before that edge. `active` is the sequencer's `lock_active`, which was decoded from the present state alone (TRACK, counting, no relock, gear 0). On the edge that took the request the sequencer went to FREEZE, and `lock_detect` set `locked` from the window on the same edge. `lock_active` was low from then on, so `locked` fell again on the next edge. A calibration start taken on such an edge would do the same.

The new `standby_at_first_lock` cases show it against the RTL before the fix: the start is run once to find the edge that first raises lock, then repeated with the standby write one edge earlier. Lock was high in cycle 1,326 in the calibrated path and in cycle 137 in the presets path, in each case the cycle in which the request was taken.

Fix: `standby_ctrl` decodes whether it leaves TRACK on the coming edge (a standby request it takes, a calibration start, a rail step in the calibrated path), and `lock_active` is low on that edge unless lock is already held. A lock that is held still falls on the edge after, as before. Both cases now pass, with lock low from the request to the relock, 310 cycles after the exit write (logic bench, commit 68c8a23).
