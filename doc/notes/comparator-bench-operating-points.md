# Comparator bench lost two operating points with the steered bias cell

## What was seen

In the CI run of commit 49fcc0c the `comparator` bench stopped at typical and at fast, after the bias block's `ib_vco` moved onto the DAC's branch. At fast the DAC deck that sets the bench's common modes found no operating point ("trouble with node iref"). At typical the decide-phase noise deck found none ("trouble with node ib"). The slow corner ran through.

## Cause

- The DAC deck had no shunt of its own. The `dac` bench had met the same failure at fast and was fixed with a 1 TΩ shunt on every node (see "DAC testbench: lost operating points at fast and a short wake window at slow"). A scratch rerun of the comparator bench's DAC deck at fast converged with `rshunt=1e12` and failed without it.
- The decide-phase noise deck holds the comparator amplifying, with its latch and stored gates held only by 100 MΩ. Its operating point is ill-conditioned. In scratch reruns of the failing deck at typical, a shunt of 1e10 failed at a common mode of 272.0890 mV and converged at 1e9, 1e11 and 1e12. The deck of the next run, at 272.0893 mV, failed at 1e12 and converged at 1e9, 1e11, 3e11 and 1e13.

## Fix

- The DAC deck takes `rshunt=1e12`.
- The noise decks run after the offset searches and try the shunts 1e12, 1e11, 1e13 and 1e10 in turn, keeping the first at which both operating points converge. The bench prints the one used as `noise_shunt_ohm`. The shunt adds no noise of its own. The model bench's copy of the noise decks keeps its own retry, which moves the common mode by 1 mV.

## After

`signoff sim signoff/giga_retain.toml comparator --corner typical,slow,fast` with the bench as committed with this note (schematic, eight seeds):

| Corner | `noise_shunt_ohm` | `offset_lsb` | `noise_lsb` | CPU |
|---|---|---|---|---|
| typical | 1e11 | 0.3815 | 0.735 | 127 s |
| slow | 1e12 | 2.0048 | 0.843 | 152 s |
| fast | 1e12 | 0.7745 | 0.813 | 144 s |
