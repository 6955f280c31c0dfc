# Pump buffer lost gain near the rails and was too slow

The first buffer used 10 µA tails, 4-fin lvt mirror loads at 40 nm and slvt input pairs at 20 nm. In a scratch run with ideal 10 µA bias at typical, `dump` missed `vf` by +12.7 mV at 0.15 V and -14.7 mV at 0.55 V. The output device of each mirror works at only 0.15 V of drain voltage at the ends of the range, while its diode sits at 0.3 V, and the soft saturation of the FinFET turns that difference into a systematic offset. Longer mirrors made it worse, because their diodes sit lower.

The second buffer, with slvt loads but still 10 µA tails and with 50 fF on `dump`, reached a closed-loop bandwidth of only 185 MHz at 0.15 V, against a target of well above 250 MHz.

Fix: slvt mirror loads of 32 fins, whose diodes sit near 0.2 V, 40 nm input pairs, 20 µA tails, and 10 fF on `dump`. The bench gives a `dump` error of 3.0 mV at typical and -5.4 mV at slow, and a bandwidth of at least 812 MHz at typical and 477 MHz at slow.
