# Flow bench: a layout fault that the router cannot hide

The layout fault for the flow bench must leave a routed layout with a figure that fails its row. A flow that stops with an error gives no figure, and signoff counts that as no catch.

## What we tried

Each attempt ran the stock flow on a scratch copy of the project with one change to `flow/config.mk`.

| Change | What happened |
|---|---|
| A pin file that places q2 on q1's spot on M4 | The pin placer moved q2 one track up (PPL-0070) and the layout had no short, so the fault was not caught. |
| The same pins 12 nm wide | The pin placer stopped on the layer's 24 nm minimum width (PPL-0034). |
| CORE_UTILIZATION 85, PLACE_DENSITY 0.92 | Global placement stopped at 100.3 % utilization (GPL-0301). |
| MAX_ROUTING_LAYER M4 | The floorplan stopped, because the clock's lowest layer is M4 as well (ODB-0137). |
| CORE_UTILIZATION 75, PLACE_DENSITY 0.90 | The router went from 1,274 violations to 1 in four iterations and then worked on the last one. We stopped it, because a run that outlasts the bench's 15 minutes is a time-out and not a catch. |
| DETAILED_ROUTE_END_ITERATION 1 | The router stopped after its second iteration with 111 markers: 5 shorts, 26 metal spacing, 51 end-of-line and 29 recheck. The flow finished. |

Global routing had room to spare. On the clean placement it routed with 20.7 % of M2 to M5 used and 27.4 % of M2 to M4, and only M2 to M3 alone overflowed. A blocked upper layer therefore moves the route without breaking it.

## The fault

`tests/faults/flow_router_stopped.patch` sets DETAILED_ROUTE_END_ITERATION to 1, a setting that shows an unfinished route while one debugs the router and that is easy to leave in place. The clean flow needs four iterations to reach zero.

Applied to a copy of the project, the patch made the run `flow_fault_sim` (`signoff sim signoff/giga_retain.toml flow`) print `violations = 111` (111 router markers, no antenna net), so flow_routing missed. Setup and hold slack stayed positive at 0.6392 and 0.0065 ns, and the bench took 769 s of CPU. The run `flow_fault_sim3`, on a copy of commit 45b0ec1 with the patch, printed the same figures with 768 s of CPU in 10 minutes 29 seconds.
