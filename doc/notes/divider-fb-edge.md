# Slow fb edges from the first div678 output stage

The first div678 drove `fb` from a 2-fin pmos, 2-fin nmos inverter behind a 1-fin output latch. With 1.5 fF on `fb` the 10 to 90 % rise took 25 ps at typical and 43 ps at slow, above the 20 ps that the PFD input needs for a clean edge.

Both stages were weak. The latch node `count3` fell through two 1-fin nmos in series, and the inverter then charged `fb` through 2 fins.

Fix: flip-flop 3 has a 2-fin output latch and the inverter has 6 fins each way. The `divider` bench, with a copy of the PFD's `fb` input gates as the load, now gives a rise of 7.8 ps at typical, 11.1 ps at slow and 6.0 ps at fast. The wider latch made the clock-edge glitch on `count3` worse, which is covered in "Output latch glitch in the div678 flip-flops".
