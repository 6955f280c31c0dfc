# Settling runs stopped on fb edges outside their step windows

The settling deck ran at a 20 ps step cap with 5 ps windows from 120 ps before to 300 ps after each rising `ref` source edge and around each falling one, and every run that stopped was repeated at a trtol of 1 and then at half the cap. The slow corner still stopped 220 to 370 ps after a reference edge, and in this change's first runs the fast and typical settling runs stopped too, at 91.88 ns and 248.12 ns (loop bench, schematic, scratch runs before the fixes below).

## Cause

We reran the fast deck to its stop with every node saved over its last nanosecond. At the stop `fb` stood at 0.56 V, half-way through an edge: the behavioural ring group's `early` line had swung through the kit buffer in one 20 ps step and the next step failed. The phase error there was -152 ps, so the `fb` edge lay outside the window that began 120 ps before the `ref` edge. The typical run stopped at -165 ps for the same reason. The kit cells' gate charges (about 1e-17 C) are far below ngspice's default chgtol of 1e-14 C, so the truncation error never shortens the step across a buffer edge, and only a step cap or a breakpoint can.

Two scratch reruns of the fast deck confirmed it. With `chgtol=1e-18` the truncation error followed the edges and the run went past the old stop (the `fb` edge at 95.86 ns agreed within 0.4 ps with and without the windows), but it cost half again as much CPU on a transistor deck at 200 steps a ring cycle and still stopped on a falling `fb` edge at a 20 ps cap. An RC of 1 kΩ and 10 fF ahead of the buffer did not help either. A uniform 5 ps cap ran the fast deck through 100 ns with no stop in 350 s of CPU.

The errors were this large because the settling run started 8.7 mV off the comparator's threshold (see the note on the settling run's start), so the windows were only ever right for a loop near lock.

## Fix

- The settling deck steps at 5 ps throughout and keeps only the comparators' decision windows. The `fb` windows are gone.
- A run that stops fails the bench. It is no longer repeated at a finer step or looser tolerance, so no CPU goes to repeats.
- The kit buffers that feed the logic's bridges carry 1 fF on their outputs besides the wire load, which is the input load of the logic's own pins.
