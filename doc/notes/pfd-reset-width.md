# PFD reset pulse too wide at the slow corner

The first sizing of the PFD gave a reset pulse (the width of UP and DN with `ref` and `fb` aligned) of 57.5 ps at typical, 79.1 ps at slow and 44.3 ps at fast, in a scratch run with the pump switch loads. The slow corner was far above the 60 ps limit.

The path from the late clock edge to the end of the pulse had three slow steps. The clock-to-latch stack took 21 ps, the reset request (an OAI21 whose pull-up is two 2-fin pmos in series) took another 21 ps, and the latch node took 16 ps to rise through a 2-fin pmos against its own keeper and the load of the request gate, the keeper inverter and the pass gate.

Fix: the request gate's series pmos went to 3 fins, the latch pull-up to 3 fins, the first delay inverter to 2 fins and the reset driver's pmos to 3 fins. The pulse is now 41.7 ps at typical, 57.1 ps at slow and 32.3 ps at fast, with 50.4 ps slow and cold and 40.2 ps fast and hot at low supply. The slow corner stretches the pulse by 1.37 and the fast corner shrinks it by 0.78, so the 30 to 60 ps window leaves about 3 ps of margin at each end and no room for a second trim.
