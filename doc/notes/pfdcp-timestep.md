# Pump charge strayed with the time step

The first `pfdcp` runs took one charge for each fb skew from -21 to +21 ps in 3 ps steps. With a breakpoint every 10 ps across the pump pulse the charge did not rise smoothly with the skew. At typical, seed 1, the slope between neighbouring skews ran from 2.6 to 37 µA against about 20 µA, and the zero-charge skew moved by a few picoseconds with the step. Cycles at one skew repeated to 0.001 fC, and a run with the same skew ramp but a constant `vdac` gave the same charges, so neither the vf - vdac ladder nor the cycle before was the cause.

The pump's switches steer at the ends of their gate swing, so the charge of a pulse follows the start of each edge to within a picosecond (see pfd-pump-drive.md). Where an edge falls inside a wide step, the charge is off by a share of the step, and each skew puts its edges in another place on the step grid. ngspice also drops to first order at every breakpoint.

| Breakpoint spacing across the pump pulse | Zero-charge skew, pump alone, typical, seed 1 | Points a cycle in that window |
|---|---|---|
| 10 ps | irregular, slopes 2.6 to 37 µA | 75 |
| 2.5 ps | 3.31 ps, slopes 10 to 37 µA | 150 |
| 1 ps | 3.85 ps, slopes 13.5 to 29 µA and smooth | 580 |

Fix: a breakpoint every picosecond from 10 ps before to 130 ps after each ref edge. That window costs about two thirds of the bench's points. The comparator's decisions take a breakpoint every 5 ps for 150 ps after each falling edge and every 10 ps for 100 ps more. A run of seed 4 with 2.5 ps in place of 5 ps gave the same decisions and offset. With the 5 ps window ending 80 ps after the edge, the same seed stopped with "timestep too small".

Wide steps elsewhere are safe only because every event has its window. With a 50 ps cap and no window at the PFD enable or at the comparator's phase changes, runs stopped there, and ngspice named `iref` each time.

## Paced steps

Each breakpoint costs about four points, because ngspice restarts at first order with a short step after it. The bench now holds the step in most windows with a paced dummy instead: a 1 pF capacitor driven by a sine that is gated on inside the window, whose truncation error keeps the step near 0.14 of the sine's period there and leaves it free elsewhere. The pump window takes 1 ps steps from 45 ps after the earlier of `ref` and `fb` to 125 ps after the later, the comparator's phase changes 4 ps (8 ps at slow), the rest of each cycle at most 200 ps, and the first 5 ns after the release 50 ps. The windows scale with the corner's PFD reset pulse. The decisions keep a breakpoint every 3 ps from 10 to 95 ps after each falling edge, and the first falling edge after the wake a breakpoint every 4 ps.

Paced steps did not work everywhere. Each of these runs stopped with "timestep too small", and ngspice named `iref` each time.

- The first falling edge after the wake paced at 4 ps stopped seed 4 at typical 287 ps after the edge.
- The decisions paced at 2 ps stopped seed 2 at typical 78 ps after a falling edge, though all eight seeds ran that way at slow.
- The phase changes paced at 8 ps stopped seed 3 at fast 83 ps after a rising edge and seed 2 at fast 113 ps after a falling edge. At slow all eight seeds ran, and their errors moved by at most 0.02 ps against 4 ps.
- With the ladder's steps of `vdac` up to 6 mV, seed 3 at fast stopped 849 ps after a rising edge, 349 ps after a 6 mV step and outside every window. With the same steps reordered so that none exceeds 4 mV, all eight seeds ran at fast.
