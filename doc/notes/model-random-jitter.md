# Random jitter estimate far above the row

The first model bench runs put the random jitter at 59.4 ps rms at typical, 41.9 ps at slow and 52.7 ps at fast, against the specification's 5 ps. Each figure is the model's estimate from the block measurements of that corner (schematic, `.noise` and the impulse sensitivity), not a transistor transient. The model splits it as below (ps rms, worst mode).

| Share | Typical | Slow | Fast |
|---|---|---|---|
| ring stages | 9.3 | 12.7 | 6.8 |
| bias path into the ring (`dac` in the model's figures) | 58.6 | 39.8 | 52.1 |
| comparator, through the tracker | 3.0 | 2.6 | 3.2 |
| pump | 0.9 | 0.9 | 0.8 |

## Cause

The ring's frequency follows its tail current, and that current comes from small mirrored currents: 9 µA of base and the band legs from the bias block's 10 µA, one tenth of `idac`, then eight times that into each tail. Any noise on the summed current is frequency noise at the same relative size.

- `.noise` of the ring's tail bias line at typical, band 3, code 512 gives 26 nV/√Hz from 1 to 100 MHz, with a 1/f corner near 50 kHz.
- The ring moves by 62 GHz per volt on that line (band 3 between codes 0 and 1023), so the line's white noise alone is 1.7e6 Hz²/Hz of frequency noise. Inside a loop of 4 MHz that is tens of picoseconds.
- At 10 MHz the largest contributions to the line's noise are the bias block's `Nsleep_pass_p` (14.2 nV/√Hz), `Nsource_reference` (9.6), `Nsource_vco` (9.3) and `Nreference_copy` (6.4), and the replica bias's `Nib_diode` (7.8) and `Nsum` (5.6). The DAC's own cells add less than any of these.

The ring stages' own noise gives L(1 MHz) of -74.2 dBc/Hz at 3.65 GHz at typical, about 9 dB above the plan's -85 dBc/Hz at 4 GHz.

## Fix

None is made here, because the bias block and the ring belong to other parts of the design. The row stays open. Ways to bring the bias path down, each to be checked against power and range:

- filter the tail bias line (a capacitor on the summing node, or an RC between the summing diode and the tails), so that the line's noise is cut above a few hundred kilohertz;
- take the ring's base and band currents at a higher current level with less mirror gain, since the relative noise of a mirrored current falls with its size;
- widen or remove the sleep pass device in the ring's branch of the bias block.
