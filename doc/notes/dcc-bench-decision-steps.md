# Time steps at comparator 2's decision

With a 3 ps step cap throughout, two decks of the `dcc` bench at the fast corner stopped with "timestep too small" 66 to 70 ps after the falling reference edge (seed 6 at code 8, seed 2 at code 11). A scratch run of the second deck at a 2 ps cap showed the StrongARM latch of comparator 2 resolving and q2 falling in that interval, with the latch inputs kicked 40 mV above the supply.

- A trtol of 1 in place of 7 cleared the first deck at no cost in points but not the second.
- A 2 ps cap throughout cleared both and cost 49 % more points.
- A breakpoint every 2.5 ps for 110 ps from 10 ps after the edge, as the loop bench uses, cleared both and cost 16 % more points.

The breakpoints brought a second fault. ngspice takes a backward Euler step after each breakpoint, and the clock period that overlapped them came out at 47.13 % against 47.22 % for its neighbours (nominal chain, code 8, typical). A run at a 0.5 ps cap without breakpoints gave 47.21 %.

Fix: the bench keeps trtol at 1 and the breakpoints, and the reference's falling edge now comes right after the last period that the bench averages, so no mean includes a breakpoint. The 3 ps cap elsewhere gives the duty within 0.014 % of the 0.5 ps run. With the rebuilt comparator the breakpoints span 80 ps from 10 ps after the edge, which covers the kit buffer's delay, the latch's firing and its regeneration, and none of the runs at the three corners stopped since.
