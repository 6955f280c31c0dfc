# Range lost at a crossed corner

The first band plan summed a 12.5 uA base, band steps of 2.5 uA and one twelfth of idac, and met the range at typical, slow and fast. At the crossing of slow transistors (0.665 V, 110 C) with fast passives (0.85), the lowest point, band 0 at code 0, ran at 3.12 GHz and missed range_low (at most 2.9 GHz).

- The timing capacitors are ideal and follow the passive spread, so the ring runs about 15 % faster at 0.85.
- At low tail current the ring runs faster on slow transistors even with nominal passives: 1.27 times typical at 110 C and 1.49 times at -20 C. The replica fixes the full-current level, and we attribute the rest to the small-signal resistance of the loads near the crossing point, which follows the threshold voltage. At the slow corner the two effects partly cancel, because the passives are slow there too.

Fix: a 9 uA base, band steps of 3 uA and one tenth of idac, so that the bottom of band 0 moves from 15.1 to 12 uA of summed current and the top of band 7 from 35.8 to 37 uA. The crossings then run from 2.50 to 6.60 GHz (slow transistors, fast passives), 1.38 to 4.82 GHz (fast transistors at -20 C, slow passives), 2.09 to 5.88 GHz (slow and cold) and 2.22 to 6.88 GHz (fast and hot at 0.665 V), with at least 17 % overlap. These runs used a behavioural stand-in for the DAC that sources 31 to 70 uA.
