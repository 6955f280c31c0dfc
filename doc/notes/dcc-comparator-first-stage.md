# Comparator 2's floating first stage in the dcc bench

After the comparator was rebuilt as four auto-zeroed stages behind 60 fF input capacitors, the first `dcc` run at typical put the settled difference of seed 8 at code 16 at -272 mV, and its search ran to code 31 (56.5 %). With the old cell the same seed had ended at code 21.

## Cause

The gates of the new first stage float while the cell auto-zeroes, and a pulse resets them to `vb` between 0.2 and 0.5 ns after each falling edge. In the operating point of a `dcc` run nothing holds them, so the 10 GOhm shunt left them at 0.15 V against a `vb` of 0.38 V. The first reset after the decision then took 20 fC through the input capacitors from `detn`, and the bench counted that charge as part of every reference cycle. A five-cycle scratch run of the nominal chain showed 20 fC into `detn` in the first cycle and 0.1 to 0.6 fC in the later ones.

## Fix

- Every run now starts both first-stage gates at its die's `vb`, which a 1 ps run of that die reads from its operating point. In the five-cycle run the first cycle then moved 0.15 fC into `detn` against 0.08 fC in the later cycles. The gates end each auto-zero about 0.7 mV below `vb` in steady operation, and the remaining 0.07 fC puts the settled level of `detn` about 0.7 mV off, or about 0.06 % of duty at typical.
- The reset ends 0.39, 0.52 and 0.67 ns after the decision at fast, typical and slow in the nominal runs, and up to 12 % later with mismatch (seed 1 at slow). The nominal runs now last 0.9 ns past the decision, the seeds' runs 1.2 times the nominal delay plus 50 ps, and a run fails unless the reset ended 50 ps before its end.

The loop deck holds the same cell twice, and its operating point leaves the same gates floating. A defined level for them in the operating point, for example a weak path to `vb` inside the cell, would spare every deck this start.
