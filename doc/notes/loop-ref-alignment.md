# Loop runs started 85 ps away from the wanted phase error

The `loop` bench places the first `ref` edge of a closed run at an `fb` edge of an open-loop run at the same code, minus the wanted error. In the first transistor runs the runs meant to start at +10 ps and -10 ps started at +95 ps and +75 ps.

The logic leaves its reset code of 512 only at the first rising `ref` edge after the reset release, and the closed runs put that edge at a different time from the open run. Until then the ring runs at the reset code, which is about 180 LSB faster than the preset code at typical, so every later `fb` edge of the closed run moved by the change in `ref` delay times (1 - f512 / f).

Fix: the alignment solves for the `ref` delay with that shift included, taking f512 / f from the fitted gain, and iterates four times. The open runs place their first `ref` edge 0.4 ns after the release, and the closed runs at least 0.3 ns after it. The transistor runs at typical then started at +10.1 ps and -10.1 ps, and the settling run at +39.9 ps against +40 ps.
