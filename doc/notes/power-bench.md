# Power of the whole deck

The `power` testbench (`benches/power.tcl`) measures the supply power of the whole transistor deck: `spice/giga_retain.spice` with every analog block as a schematic and the logic co-simulated through `d_cosim`, written by the loop bench's deck writer (`tcl/loopdeck.tcl`). Every figure is from the transistor schematic and leaves out the logic's own power, because the co-simulated logic draws no current in ngspice. The logic's share comes from the OpenROAD flow's power report and is not estimated here.

## Method

- The deck's top is split so that each supply has its own zero-volt source: `pll_core` (every analog block, the output stage into 20 fF included), the logic's kit buffers that drive the core and read its outputs, and the testbench's own drivers of `ref` and `rst_n`. The 10 µA that the SoC sources into `iref` is counted at vdd. The testbench drivers are printed but not counted.
- At typical the deck starts in lock at 4.0 GHz (N = 16) in band 4. An open run at the start code gives the ring's frequency, `vdac` and the `fb` edges. When the ring is more than 0.25 % off 4.0 GHz a second open run corrects the code. The closed run starts with `vf` at the code's `vdac` and the reference aligned to an `fb` edge with no phase error, as in the loop bench's locked run.
- `active_mw` is the mean over the first two whole reference cycles of the closed run. The logic is asked for standby (plusarg `+standby`) on the edge that ends them, and it freezes the counter, closes `hold` and asserts `sleep` three cycles later. `standby_mw` is the mean over two whole cycles that start two cycles after `sleep` rises.
- At slow and fast only standby power is asked for. That run starts from the awake operating point, and from its first step an outside source holds the `sleep` line high until the logic, which asks for standby at its first edge, has driven the line itself for more than a cycle. `standby_mw` is the mean over the two whole cycles after that hold is let go.

## Results

All figures come from the transistor schematic on commit e219019, without the logic's own power.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Start code and ring frequency | 246, 3.9998 GHz | | |
| Worst phase error over the active cycles | 0.71 ps | | |
| `active_mw` | 1.101 | | |
| of which `pll_core` | 1.094 | | |
| of which the logic's kit buffers | 0.0004 | | |
| of which `iref` | 0.007 | | |
| `standby_mw` | 0.132 | 0.140 | no run |
| of which `pll_core` | 0.125 | 0.133 | |
| of which the logic's kit buffers | 0.0002 | 0.0002 | |
| of which `iref` | 0.007 | 0.007 | |
| CPU of the testbench (s) | 740 | 255 | |

Both figures are far inside the specification's limits of 14 mW active and 1 mW standby. The architecture's budget of 9.8 mW was a first estimate before the blocks were drawn at microampere currents. At 4.0 GHz the whole core draws 1.56 mA.

Most of the standby power is the DAC, which keeps its two copies of the code current and its pedestal (about 180 µA, see "DAC: segmented current-steering array"), and the bias block's reference branch. At typical the core's current still falls by about 3 % over the six cycles after `sleep` rises.

At the fast corner the run stops in the awake operating point, which the whole deck does not find there ("No operating point for the whole deck at the fast corner"). A deck held asleep already in its operating point found none at the slow corner either, so it was not tried at fast.

## Simulation

- The loop bench's deck writer saves `xpll.xcore.fb`, but `fb` is now a port of the core, so the node is `xpll.fb`. The testbench saves `xpll.fb` and hands the table to the deck writer's readers under both names.
- With the ring running, 10 and 25 steps a ring cycle ended in "timestep too small", so the typical runs keep the loop bench's 50 steps. The slow and fast run has the ring asleep throughout. It stopped at the reset release with 10 steps a cycle and runs at 25.
- Holding the step down with a dummy source's corners instead of the step limit cost more points than it saved, because ngspice cuts the step after every corner.
- The testbench took 740 s of CPU at typical and 255 s at slow, with about ten ngspice runs of other benches sharing the machine's eight cores, against 10 and 3 minutes in the plan. Most of it is the closed run at 5 ps steps, which the asleep cycles after entry keep.
