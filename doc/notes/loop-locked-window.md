# The jitter window started away from lock

The loop bench's `dj_pp_ps` of 35.34 ps at typical (CI run of commit 49fcc0c) came from ten transistor cycles started at code 734, the code that the gain fit gave for 3.5 GHz, while the settling run had locked at 735 and 736. The code walked from 734 to 730 in the window, and one LSB moves the phase by about 0.85 ps a reference cycle, so the window held a walk of about 25 ps on top of the dither (design review, case R19). The runs started 10 ps late and early were judged against that run, so their sign check compared two walks.

## Fix

- The transistor runs start from the settling run's last reference edge: the code held into it, `vf` and C1 5 ps before it, and its phase error. The DAC is the same transistor DAC in both decks, so `vf` and C1 carry over. The runs at 50 steps a ring cycle sit at the code that the coarser step needs for the same frequency, with `vf` and C1 moved by as many LSB of `vdac`.
- Each run's `ref` is aligned on the `fb` edges of an open run a few codes away, scaled for the frequency step between the two codes.
- The run from the settled state must pass the lock measurement over all its cycles (`window_locked`). Only then does it give `dj_pp_ps`, and a window that fails gives no figure and fails the bench. The bench prints the window's code range (`window_code_min`, `window_code_max`) beside it.
- The runs started 10 ps late and early are judged against their own start code: late must raise the code and pull the error down, early the reverse (`code_move_plus`, `code_move_minus`).
- `locked` now also needs `window_locked`.
