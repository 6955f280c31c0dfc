# Tail current lost at the slow corner

With 24-fin tails of 40 nm, the ring drew about 10 % less current at slow (0.665 V, 110 C) than the same bias gave at typical, and its frequency at the top of the range fell to 0.80 of typical. The tail mirrors from a diode that sits at |Vds| = |Vgs| of about 0.45 V, while the stage tails see only 0.29 V at slow, so channel-length modulation takes the difference.

Fix: tails and the sum diode at 60 nm, with the tail widened to 96 fins so that it runs near 3 uA a fin and its saturation voltage drops. The slow-to-typical ratio at 300 uA a stage rose from 0.80 to 0.91 in the scratch sweep with ideal bias currents.
