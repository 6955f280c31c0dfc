# Band step taken the wrong way from the top rail

The first `rail_band_step` case of the logic bench let the ring slow down in lock until the code reached 1023 in band 4. The logic then counted band 3, found the target outside it, fell back to the full search and took about 4,000 cycles to relock. That run used a hand-made band table of eight bands 15 % apart, before the model's parameter files existed.

The step direction was taken as `code == 1023` on the edge after `lock_detect` flagged the rail. The rail flag is registered, and the tracker had already stepped down to 1022 on that edge, so the step went down a band.

Fix: the direction comes from the code's top bit (`code[9]`), which a code at either rail keeps for many cycles. With the model's typical parameter file the case now steps from band 3 to band 4 and relocks at code 216, 2,108 cycles after the rail (logic bench through `signoff sim`, RTL against the model's plant).
