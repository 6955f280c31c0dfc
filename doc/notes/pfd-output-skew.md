# PFD complementary outputs crossed 14 ps apart

In the first sizing `upb` crossed 14 ps after `up` on the edge that asserts UP and 7 ps after it on the edge that ends it (19 and 9 ps at slow). The pump's switch pairs need the two to cross together.

`up` is driven through an always-on pass gate and one inverter, `upb` through two inverters, and the first inverter of the `upb` path had 1 fin each way. It drove the 5 fins of the `upb` inverter and the two keeper gates, so it was much slower than the pass gate it was meant to match.

Fix: the first inverter went to 3 fins of pmos and 2 of nmos, the pass gate down to 1 fin each way, and the nmos of the `upb` inverter to 4 fins. The worst skew over every edge of the `pfd` bench is now 1.8 ps at typical, 2.1 ps at slow and 1.7 ps at fast.

The output stage was later rebuilt for the pump's switch gates (see pfd-pump-drive.md). With those gates as the bench's load the worst skew is 2.9 ps at typical, 4.1 ps at slow and 2.1 ps at fast, and the pump's net charge, not the skew, is what we now balance.
