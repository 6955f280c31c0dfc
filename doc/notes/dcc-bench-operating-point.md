# Operating point of the dcc bench's chain decks

Each run of the `dcc` bench starts from an operating point with the reference low, so comparator 2 is in auto-zero. Its StrongARM latch then sees equal inputs and its output latch has neither set nor reset, and both sit at their balanced points.

What we saw:

- With ngspice's default order the operating point took 450 to 2,600 Newton iterations of gmin stepping, up to 40 % of a run, and on one deck at typical both kinds of gmin stepping failed before source stepping found it.
- With gmin stepping switched off (`gminsteps=0`), source stepping took 200 to 730 iterations, but failed outright on seed 5 at slow.
- A 10 GOhm shunt on every node (`rshunt=1e10`, as in the loop bench) made that seed converge in 330 iterations, but on seed 1 at fast every method failed.
- An `.ic` of 0 V on q2 made that deck converge in 470 iterations by source stepping, and in 270 when the latch's internal outputs were also set. Setting the internal nodes alone gave 275.

Fix: every chain deck holds q2 low in the operating point, so the output latch starts settled, and uses source stepping with the 10 GOhm shunt. The bench runs a deck whose operating point still fails once more with gmin stepping, and prints the count of such reruns (`gmin_reruns`). We do not set the latch's internal nodes, because the comparator cell may change inside. In the last runs one deck needed a rerun, at the fast corner.
