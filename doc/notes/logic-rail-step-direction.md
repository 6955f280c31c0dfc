# Band step taken the wrong way from the top rail

The first `rail_band_step` case of the logic bench let the ring slow down in lock until the code reached 1023 in band 4. The logic then counted band 3, found the target outside it, fell back to the full search and only relocked after about 4,000 cycles.

The step direction was taken as `code == 1023` on the edge after `lock_detect` flagged the rail. The rail flag is registered, and the tracker had already stepped down to 1022 on that edge, so the step went down a band.

Fix: the direction comes from the code's top bit (`code[9]`), which a code at either rail keeps for many cycles. The case now steps from band 4 to band 5 and relocks 2,108 cycles after the rail, with the plant's parameters of the development run described in the logic description.
