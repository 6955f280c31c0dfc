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
