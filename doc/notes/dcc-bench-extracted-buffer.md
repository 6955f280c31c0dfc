# Static kit buffers that stalled the first bench runs

The first scratch decks drove the trim lines through the kit's extracted view of BUFx2_ASAP7_75t_R. A buffer whose output sat low took about 16 Newton iterations a time point and cut the step to tens of femtoseconds, so 2 ns of the corrector took more than 6 minutes. A buffer whose output sat high did not. Raising `abstol` to 1e-11 brought the run back to about 2.5 iterations a point.

With the extracted view an `.ic` on the detector outputs also made the transient operating point fail at some codes, with either solver. The singular-matrix warnings named whichever device happened to have all its terminals on one net, and at first we blamed the MOS capacitors then on `skewed` and replaced them with the load inverter. The same capacitors converge at every code with the transistor view of the buffer, so they were not the cause.

Fix: the bench uses the kit's transistor view of the buffer, as the other benches do, and needs neither option. `.ic` on `detp` and `detn` works with that view at every code and corner we ran.
