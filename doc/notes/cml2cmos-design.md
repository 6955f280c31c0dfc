# CML-to-CMOS buffer

The ring's outputs swing from vss to `vdd/2`, below the trip point of an inverter, so the buffer couples them in through capacitors. Each input drives its own inverter through 10 fF, and a 50 k resistor from the inverter's output to its input holds it at its own trip point. A weak cross-coupled inverter pair between the two inverter outputs (`edge_n`, `edge_p`) keeps them complementary. The circuit is the same with `inp` and `inn` swapped, so the edges follow the differential crossings and the duty cycle does not depend on the shape of either single-ended waveform. A 4-fin inverter on `edge_n` drives `out`, and a dummy inverter of the same size on `edge_p` drives 2 fF so that both sides carry the same load.

`pd` = 1 opens a pmos header above both input inverters and the latch, so no path from vdd remains in them, and `out` goes high. The buffer needs no bias current. Its `ib` input is only terminated in an nmos diode, because the bias block sources 10 uA into it.

| Port | Direction | Use |
|---|---|---|
| inp, inn | in | ring outputs, coupled through 10 fF each |
| pd | in | 1 = off, `out` high |
| ib | in | 10 uA from the bias block, terminated only |
| out | out | rail-to-rail clock to div2 and dcc_trim |
| vdd, vss | supply | |

The cell holds 14 FinFETs, two resistors and three capacitors. Each ring output sees about 0.3 fF through its coupling capacitor, by estimate.

## Results

The duty cycle at `out` comes from the `vco` bench (`signoff sim signoff/giga_retain.toml vco --corner CORNER`), over all 8 bands at codes 0, 512 and 1023, with inverters of the div2 clock gates (2 + 2 fins) and of the dcc_trim input (4 + 4 fins) as its load (transistors, schematic).

| Corner | Frequency (GHz) | Duty |
|---|---|---|
| typical | 1.66 to 6.01 | 50.4 to 51.1 % |
| slow | 1.92 to 5.23 | 50.5 to 51.4 % |
| fast | 1.71 to 6.39 | 50.3 to 50.9 % |

The target is 50 +- 3 % at every corner from 2.6 to 4.5 GHz. The crossed corners in the oscillator's note stay within 50.3 to 51.9 %.
