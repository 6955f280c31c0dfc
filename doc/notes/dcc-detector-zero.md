# Detector zero read from partial clock periods

Our first estimates of the detector's zero averaged the gate outputs over the last 1.5 ns of a 3 ns run, which is 5.25 clock periods at 3.5 GHz. The extra quarter period adds either high or low time, and it biased `detp` - `detn` by up to 30 mV, or 2 % of duty. The sizes chosen from those numbers (nmos 4, pmos 5 fins) put the zero at 48.8 % once we averaged over whole periods.

Fix: every mean in the bench and in the scratch runs is taken over whole periods. With the pmos at 8 fins the zero in scratch runs was 49.93 % at typical, 50.56 % at slow and 49.72 % at fast, and the bench now gives 50.05, 50.48 and 49.87 %.

The first steady-state search in the bench also failed at code 16. It set the next initial capacitor voltage to the mean of the driving gate, but the ripple sits at a fixed clock phase, so the initial value and the period mean differ by about 0.24 mV and the 0.2 mV test never passed. The search now moves the initial voltage by the difference between the two means and passes within three runs.
