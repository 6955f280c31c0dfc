# Comparator latch kick turned into an offset at the inputs

After the phase fixes the comparator still decided 1 for -0.25 mV at 0.18 and 0.30 V at typical. It needed about 1 mV of its own at the latch input to decide 0, and its decision times were 31 ps for positive and 41 ps for negative inputs.

When the latch fires, its tail falls by 0.6 V and pulls the latch-side plates down by about 54 mV in common mode. The plates take the pre-amplifier outputs with them, because those nodes have little capacitance of their own, and the drain-gate capacitance of the input pairs passes the step on to the gates. The plus gate sits behind the closed input switch and the 0.37 pF of `vf`, while `inn` sits behind 10 kΩ, so the plus gate dropped 2.9 mV and `inn` 4.1 mV. The pre-amplifier amplified the 1.2 mV difference during the decision.

Fix: a 10 fF capacitor to `vss` on the plus gate and another on `inn` inside the cell. Over the few picoseconds of the kick both gates now see the same capacitance whatever drives them outside. The decision times at 0.30 V became 32.5 and 32.8 ps and every decision of the pattern came out right. The plus-gate capacitor is charged from `inp` by `vf - vdac` each cycle, which is 0.02 to 0.03 fC at ±0.25 mV.

In the rebuilt cell four stages lie between the latch and the input pair, and the input reaches the pair through capacitors, so the two 10 fF capacitors were removed (see Auto-zeroed comparator).
