# Pump random mismatch too large with 64-fin sources

With a 64-fin UP source and sink and half-size replicas (32 fins), a scratch Monte Carlo at typical (`icp` = 1, 0.35 V, `delvtrand` of 20 mV/√nfin on every device) gave a sigma of 14.1 % for UP against DN over 27 seeds. At a 50 ps reset pulse that is 7 ps of static phase error from the pump alone, against 5 ps in the budget.

Almost all of it came from the source against its replica and the sink against its replica. With the mismatch on those four devices only, the sigma was 14.6 %, while the servo pair gave 1.8 % and the switches and buffer nothing. The devices run in weak inversion, where the current moves by about 3 % per mV of threshold, and a 64-fin device still has 2.5 mV of threshold sigma.

Fix: 256 fins for the source, the sink and both replicas. In weak inversion the sigma falls with the square root of the fins, and the lower density also helps the drain compliance. The sigma is now 7.4 % over 19 seeds, about 3.7 ps at 50 ps of reset. This is still above the 3 % that we aim for, and a shorter PFD reset pulse is the cheapest way to gain more. Stronger inversion would need drain voltage that the 0.55 V end of the range does not leave.
