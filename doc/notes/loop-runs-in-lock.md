# The runs in lock after the settled start

With the settling run fixed, we ran the loop bench with a short settling run (34 cycles, so that it could not pass the lock measurement) at fast and typical to try the runs that start from its last state (scratch runs of commit 78143f5 with the two run lengths cut, schematic). Two faults showed that the settled start alone does not cure.

## The transistor ring runs fast in the closed deck

At fast the settling run ended at code 300 with -7.5 ps and `vf` 0.11 mV above `vdac`. The run in lock started there at 200 steps a ring cycle, and its error fell by about 16 ps a cycle, from +21.6 ps at its second edge to -94.3 ps at its eleventh, while the code climbed from 300 to 304. The static phase error read -24.1 ps and the window failed the lock measurement, so it gave no jitter. Both runs started 10 ps late and early moved the code up by 8, so the sign check failed too.

We measured the ring's CMOS clock in the two decks. The open run at code 306 and 200 steps ran at 3.00191 GHz, and the run in lock at codes 300 to 304 at 3.0117 to 3.0130 GHz over its last 30 ns. From the fitted gain of 0.659 MHz per LSB the open ring would give about 2.9993 GHz there, so the ring runs 0.43 % (about 19 LSB) faster when the loop is closed. `vdac` at code 300 also read 0.68 mV (2.8 LSB) lower in the run in lock than at the end of the settling run, so the tracker started above its threshold and slewed up.

The behavioural ring group of the settling deck is fitted to the open runs, so it cannot see this shift, and the settled state that it hands over is not a lock point of the transistor deck. The open runs hold the pump and the counter still, while in the closed deck the pump, the PFD and the tracking comparator switch every cycle. The design review found that the ring rides on an unfiltered bias line (case R16), which the pump's and comparator's switching can move. We have not yet measured which of them moves the ring.

## The run in lock at typical stops at its eighth reference edge

At typical the run in lock stopped with "timestep too small" at 32.378 ns, on the eighth rising edge of the `ref` source after its start, at a step of 1.43 ps (200 steps a ring cycle). This is the stop that the earlier repeats at half the step cap had hidden. We reran the deck with every node saved over its last 150 ps. At the stop the duty corrector's trim line `trim3` had begun to step, so this edge is the first step of the duty search, and the corrector's `load` node stood at 0.90 V, above the 0.70 V supply, while its output edge was in progress. That node is the output of the corrector's load inverter (36 fins, 200 nm) and carries only its drains and the wire load, so its gate swing couples it above the rail. The fix is not made yet.

## Status

`lock_every_corner`, `deterministic_jitter` and the run cost stay open in `signoff/pending`. The next steps are to measure the ring's frequency in a closed deck with the pump and comparator switching but the code held, and to start the runs in lock from the transistor deck's own lock point, and to cure the corrector's stop at its cause.
