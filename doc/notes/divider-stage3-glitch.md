# Output latch glitch in the div678 flip-flops

Each TSPC flip-flop discharges its output latch for a moment on every rising clock edge where the output should stay high. The clocked nmos of the latch turns on at once, while the precharge node that gates the second nmos has not yet fallen. With 1-fin devices in the precharge stage, `count3` dipped to 0.37 V at typical on such edges, and `count2` to 0.29 V. When we gave flip-flop 3 a 2-fin output latch to speed up `fb`, the dip on `count3` grew and `fb` carried a 0.22 V bump in its low phase.

A dip on `count2` only slows a node that flip-flop 3 does not read in that phase. A dip on `count3` reaches `fb` through the output inverter, and `fb` drives the PFD's clock input.

Fix: the two evaluate nmos of every precharge stage have 3 fins, so the precharge node falls before the latch loses much charge, and the output inverter has as many nmos fins as pmos fins (6 and 6), which keeps its threshold below the remaining dip. In scratch runs at 3.5 GHz with N = 14, `count3` now dips to 0.46 to 0.53 V over the three corners and the bump on `fb` is 6 to 9 mV.
