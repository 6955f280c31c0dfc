# Flow bench: time-out at 15 minutes

The first `flow` entry had a wall time-out of 15 minutes, the plan's budget for the bench. Its first run, `flow_sim`, passed in 11 minutes of wall time with 862 s of CPU. A second run of the same flow, `flow_sim2`, started beside a scratch run of the layout fault, was stopped by signoff after 15 minutes while the detailed router was in its first iteration, and every flow row was reported as not measured.

The machine was shared with other work, with a load average of 21 to 25 on eight cores. Each step of the flow then got 0.5 to 0.6 of a core where it asked for two threads (the flow's own "CPU time ... (56%)" lines). Global routing, with its repair, took 2 min 35 s against 43 s in an earlier run of the same flow, and pin access alone took 2 min 5 s of wall time for 71 s of CPU.

| Run | Beside it | Wall time | CPU | Result |
|---|---|---|---|---|
| `flow_sim` | other projects' runs | 11 min 4 s | 862 s | all rows met |
| `flow_sim2` | the fault's scratch run and other projects' runs | over 15 min | | stopped, no figure |
| `flow_sim3`, 30 min time-out | other projects' runs, load average 23 to 31 | 12 min 13 s | 885 s | all rows met, the same figures as `flow_sim` |

The flow's CPU, about 14 minutes, is what the plan's 15 minutes can bound, and the bench prints it as `cpu_s`. Fix: the time-out is 30 minutes, as the other block benches keep theirs well above their CPU. The flow itself is unchanged.
