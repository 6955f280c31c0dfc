# Duty read while the buffer was still starting up

The first `dcc` bench runs took every mean over whole clock periods from 0.3 ns. At typical the nominal chain at code 16 gave 50.05 % over seven periods from there and 50.13 % over eight, and a longer run showed why. The duty of the single periods from 0.38 ns on was 48.24, 50.03, 50.43, 50.53 and 50.55 %, and stayed within 0.01 % of 50.55 % from 1.5 ns to 8 ns.

The cause is the CML-to-CMOS buffer. Its coupling capacitors hold the charge of the operating point at time zero, and each self-biased inverter needs about 1.5 ns to move its input to the level that the switching waveform gives it. The early periods also pulled the detector's gate means, and so the settled levels that each run aims its start at, towards a lower duty.

Fix: every mean started at 1.5 ns and covered three clock periods, and a run failed unless its first two and last two periods agreed within 0.05 % of duty. A window from 1.2 ns was tried first and failed that check on seed 2 at typical, whose duty moved from 51.86 to 51.91 %. To shorten the runs for the rebuilt comparator, the window later became two periods from 1.6 ns, checked against the two periods one period earlier.

After the fix the nominal duty at code 16 is 50.54 % at typical (`dcc` bench, schematic). With the first comparator cell the worst duty after trim at the slow corner moved from 51.86 % (seed 8, code 22) to 51.26 % (seed 8, code 21).
