# Power-down exit reloaded the calibration's start code

After a power-down the acquisition started from the start code of the last calibration or rail step, not from the code the loop had tracked to. The gears still found lock, so the `power_down` case passed, but the retained code was lost.

SETTLE shared CALIBRATE's counter control, which loads the band search's code on every edge. After a calibration that is the code the counter already holds. After a power-down the search still holds its last result, which the tracking has since moved away from.

The new `power_down_pulse` cases with `pd`, and `cal_start_in_standby` in power-down, check the code when `hold` opens. Against the RTL before the fix it was 313, the start code written to the override register, where the entry code was 312.

Fix: only CALIBRATE loads the search's code. `band_search` registers its code together with `done`, so the load on the edge that ends the search takes the final code, and SETTLE then keeps whatever the counter holds. The cases now open `hold` on the entry code (logic bench, commit 68c8a23). The model's mirror of the exit sequence (`model/standby.py`) and its known-answer test for the power-down path still load the search's code in SETTLE, so they agree with the RTL only where the two codes are equal.
