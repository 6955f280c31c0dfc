# Comparator gain collapsed at 0.55 V on the slow corner

With 30 kΩ loads on the nmos pair and 4-fin input devices, a scratch run at 0.55 V on the slow corner (0.665 V, 110 °C, resistors ×1.15) gave a gain of only 0.67 from the input to the latch input, against 2.8 at 0.30 V at typical. The decisions were still right without mismatch, but the latch's own offset would not be divided down at all there.

The pmos pair is off at 0.55 V, because its sources cannot rise more than 0.12 V above the gates. The nmos pair carried the whole signal, and its 10 µA per side dropped 0.35 V in the scaled loads, which left 20 mV across the pair.

Fix: the nmos loads went to 24 kΩ and both input pairs to 8 fins, which lowers their gate voltage for the same current. The gain at 0.55 V on the slow corner is now 1.2 with 90 mV across the pair, and the gain at 0.42 V rose from 2.7 to 3.5 on that corner. Lower loads would buy more headroom only with less gain in the middle of the range.

The rebuilt cell has a capacitive input and a single nmos pair whose gates sit at the same level at every common mode, so this case no longer arises (see Auto-zeroed comparator).
