# Bias outputs spread by 25 % with mismatch

The first bias block had a 4-fin nmos pair at `iref` and 16-fin pmos sources and cascodes, all at 40 nm. It met its systematic target (within 1 % of 10 µA at typical), but a scratch Monte Carlo at typical with `delvtrand` of 20 mV/√nfin gave a sigma of 25 % for each output over 20 seeds, with outputs from 4.8 to 15.5 µA.

The nmos pair carries 2.5 µA a fin in weak inversion, where a threshold offset of 14 mV between the two devices moves the copy by about a third. More fins alone helped little. At 64 fins and 40 nm the sigma was still 16 %, because the lower density raises the current's sensitivity to the threshold almost as fast as the threshold sigma falls.

Fix: the nmos pair went to 16 fins at 640 nm and the pmos devices to 64 fins. The long pair runs nearer strong inversion. The sigma is now 11.7 %, of which 8.1 % comes from the nmos pair and is shared by every output. `iref` rose from 0.32 to 0.40 V.
