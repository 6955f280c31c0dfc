# Comparator SR latch loaded the decision with its own state

The first cut connected the StrongARM outputs straight to a NAND SR latch. With that latch and every other fix in place, 9 of 24 decisions at typical were wrong. `q` stayed at 0 for +0.25 and +1 mV at all three common modes, and only +10 mV set it.

A NAND input loads its driver with a capacitance that depends on the gate's output and inner node, so the two latch outputs carried different loads depending on the last decision. The regeneration then favoured the side that had won before, which acts as hysteresis of several millivolts at the latch input.

Fix: each latch output drives one inverter, and the inverters set and reset a NOR latch. The latch outputs are precharged high every cycle, so both inverters are in the same state when the latch fires whatever `q` holds. All 24 decisions are now right at every corner. The inverters cost 4 devices.
