# Trim range that spread over the corners

The first trim stages set their range with weak devices or with an explicit capacitor, and the range in percent moved far more over the corners than a gate delay does. Scratch runs at 3.5 GHz with a 50 % source gave these spans from code 0 to code 31:

| Trim stage | typical | slow | fast |
|---|---|---|---|
| base and legs at 80 nm, 5 fF on `skewed` | 22.5 % | 50.3 % | 13.3 % |
| base and legs at 20 nm, 10 fF on `skewed` | 11.7 % | 19.3 % | 7.6 % |
| base and legs at 20 nm, 36-fin load inverter at 200 nm | 15.8 % | 20.0 % | 14.1 % |

- Long-channel devices lose more current at the slow corner (0.665 V, 110 C) than short ones. In the first row the slow corner went from 31.6 % at code 0 through 55.7 % at code 16 to 81.9 % at code 31, so the trim was also strongly nonlinear there.
- An explicit capacitor scales with `cap_scale`, which is high where the devices are slow and low where they are fast, so it widens the spread.
- With the first output inverter (9 and 10 fins) `out` peaked at only 0.52 to 0.66 V at 4.5 GHz at the slow corner.

Fix: every trim device at 20 nm, the range set by the gate capacitance of a long-channel load inverter, and an output inverter of 17 and 16 fins. The fast-to-slow ratio of the span improved from 0.26 to 0.70, and at 4.5 GHz at the slow corner `out` now reaches at least 0.625 V (94 % of the supply) even at code 0 with a 45 % source, where its high time is only 70 ps.
