# Plain mirrors could not match UP and DN over the vf range

A pump with the same switches and 256-fin source and sink, but with the DN sink mirrored from the UP reference through a pmos leg and an nmos diode, matched UP and DN only near 0.2 V. In a scratch run of the bench deck at typical with `icp` = 1, UP was 26.21, 25.30 and 23.25 µA and DN 25.67, 27.91 and 28.57 µA at 0.15, 0.35 and 0.55 V, a mismatch of -20.5 % at 0.55 V.

At 0.7 V the two sources share about 0.55 V of drain swing in opposite directions, so each sees 0.12 to 0.42 V as `vf` moves. An lvt device at 1.5 µA a fin and 40 nm carries 0.89 of its 0.3 V current at 0.12 V and 1.03 at 0.42 V, because its saturation is soft and its drain-induced barrier lowering is large. Longer channels changed this little (0.92 at 160 nm). There is no room for a cascode.

Fix: a full-size replica of the UP and DN paths, with its own on switches, and a servo amplifier that drives the sink gate until the replica sink's drain equals the real sink's drain. The replica then carries the real pump's drain voltages at every `vf`, and the mismatch fell to 0.04 % at typical. It costs 9 FinFETs, which takes the pump and buffer to 38 against about 30.
