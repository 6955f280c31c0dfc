# The settling run's first cycles were a slew from its start

The settling trace at typical rose for 21 cycles from its 40 ps start before it fell (design review, case R18), which the model never does. In this change's first runs the same start sent the error the other way: at fast it fell from +46 ps to -152 ps over 21 cycles, and at typical from +44 ps to -193 ps over 33 (loop bench, schematic, scratch runs before the fix).

## Cause

`vf` was charged to the mean `vdac` of the open run at the start code. The tracking comparator reads `vdac` at the falling `ref` edge, and each decision kicks `vdac` up by about 130 mV for close to 1 ns, so the mean sits above the level that the comparator compares with. At fast the open run's `vdac` read 232.3 mV before each falling edge and 241.0 mV on average. The closed run therefore started with `vf` 7.5 to 8.7 mV above `vdac` at fast and 3.3 mV at typical, which is 36 and 14 LSB. The tracker moves one LSB a cycle, so the code climbed for that many cycles whatever the phase said, and the error followed the ring's rising frequency.

## Fix

`vf` starts at `vdac` as the comparator reads it, the mean over 50 ps before each falling `ref` edge of the second half of the open run. The gain fit reads its `vdac` the same way. With the fix `vf - vdac` before the first decision was 0.05 mV at typical and 0.39 mV at fast, and the error at typical rose from 47 to 55 ps over two cycles and then fell by about 4 ps a cycle (scratch runs of this change).

The trace now carries `vf - vdac` at the start and the code held after each edge, and the model starts from them (see the note on the DAC's bow). A 5 ps step, inside the tracker's linear range, runs beside the settling run for 48 cycles, and the model prints its linear loop and its own time-domain run beside the transistor run's overshoot and settling.
