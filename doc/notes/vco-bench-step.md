# Oscillator bench aborted at steps above 4 ps

The first `vco` bench decks with a step of 4.5 or 6.25 ps aborted with "timestep too small" at typical, while 3 ps ran. ngspice named a bias node, but the waveforms showed the cause elsewhere: nodes that carried only their 0.15 fF wire load behind a 2 to 4 fin driver rang from one step to the next under trap integration (about +-1 mV, changing sign every step), and the run failed at the next edge. These nodes were the outputs of the bench's load inverters, the output of the buffer's dummy inverter, and the output of the quadrature buffer.

Fix:
- The load inverters that stand for the div2 and dcc_trim inputs drive 1 and 2 fF, as their next stages would.
- The buffer's dummy inverter on `edge_p` drives 2 fF for the same reason.
- The quadrature copy of the buffer is powered down, so its output stays still. Its coupling capacitors still load qp and qn, and by estimate the difference from a running buffer is under 0.2 fF on a node of about 28 fF.

The band 0 deck then ran at 6.25 ps.
