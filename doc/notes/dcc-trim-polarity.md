# Trim that lowered the duty as the code rose

In the first chain the trim stage came second of four inverting stages, so `skewed` was in phase with `in`. A faster fall of `skewed` then ended the output's high time earlier, and a higher code gave a lower duty. With a 1-fin base inverter the scratch run at typical also swung from 61.0 % at code 0 to 32.8 % at code 31, with most of the change in the first and last eight codes.

Fix: the trim stage moved to the third place, where `skewed` is the inverse of `in` and drives the output inverter, so a faster fall of `skewed` starts the output's high time earlier. The input NAND with its own `pd` inverter became an input inverter and a NOR with `pd`, which parks `out` low with two fewer devices. The base inverter grew to 9 fins on each side to keep the steps at the ends within about twice the mid-code step.
