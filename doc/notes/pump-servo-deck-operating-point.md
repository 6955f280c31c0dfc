# Whole deck had no operating point with the steering-node servo

## What was seen

The steering-node servo (see the note "Pump matched DN to a replica, not to UP") first compared `steer` with `vf`. With that cell the whole deck found no operating point at typical in the `power` bench's start. Dynamic and true gmin stepping, source stepping and the transient start all failed, with singular-matrix warnings in the comparators, the DAC and `vf`. Node sets on `sink_gate` (0.224 V, from the idle sweep), `vf`, the filter's zero, `steer` and `dump` did not help. The `loop` and `power` benches share that operating point, so the cell was taken out of the main line until the deck converged with it.

## Cause

We ran copies of the `power` bench's operating-point deck at typical by hand, one ngspice process each, with the bench's 10 GΩ shunt and KLU.

| Deck | Operating point |
|---|---|
| unchanged | fails |
| `sink_gate` held at 0.224 V by a source | converges by source stepping, `vf` 0.117 V, `dump` 0.124 V, `steer` 0.160 V |
| `vf` held at 0.3 V by a source | converges by source stepping, `steer - vf` 0.4 mV |
| unchanged, at slow | fails |

In the operating point the PFD is disabled and the pump idle, so only leakage sets `vf`. A DC sweep of the source that holds `vf` gives the current that it supplies, and with it the servo's state at each level.

| `vf` (V) | Current into `vf` (nA) | `dump - vf` (mV) | `steer - vf` (mV) | `sink_gate` (V) |
|---|---|---|---|---|
| 0.300 | 0.40 | 0.9 | 0.4 | 0.2245 |
| 0.150 | 0.15 | 2.5 | 0.9 | 0.2273 |
| 0.125 | 0.06 | 3.0 | 1.5 | 0.2280 |
| 0.100 | -0.12 | 4.2 | 3.5 | 0.2288 |
| 0.050 | -1.64 | 12.1 | 21.1 | 0.2306 |
| 0.000 | -12.1 | 34.9 | 60.0 | 0.2308 |

The leakage balance lies between 0.100 and 0.125 V, below the 0.15 V bottom of the pump's range. There the buffer stops following `vf`, and because the servo compared `steer` with `vf`, the buffer's error reached the servo's input as if it were a current difference. Below 0.1 V the servo cannot null it, and `steer - vf` grows to 60 mV while `sink_gate` barely moves. The only DC solution therefore sits where the servo's input leaves its linear range, on a node held by nanoamperes. Holding either `vf` or `sink_gate` breaks that coupling, and each deck converged.

## Fix

The servo's reference pair now takes `dump` in place of `vf` (`Nservo_p_dump` and `Nservo_n_dump`). `steer - dump` is the drop across the 30 kΩ alone, so the servo sees only the difference of the UP and DN currents at any `vf`, and the buffer's offset no longer enters the match. `steer` still follows `vf` through the buffer.

## After

| Run | Result |
|---|---|
| `power` operating-point deck, typical | converges by source stepping, `vf` 0.113 V, `steer - dump` 1.95 mV |
| `power` operating-point deck, slow | converges by source stepping, `vf` 0.185 V, `steer - dump` 2.65 mV |
| `power` operating-point deck, fast | fails, as with the main-line pump (see the note "No operating point for the whole deck at the fast corner") |

The benches with this cell, schematic, `signoff sim` on this branch:

| Bench | Corner | Figures | CPU |
|---|---|---|---|
| `power` | typical | `active_mw` 1.418, `standby_mw` 0.1817, start code 771 at 4.0103 GHz | 951.1 s |
| `power` | slow | `standby_mw` 0.1726 | 346.5 s |
| `model` | typical | pulse currents 12.384, 24.17, 35.919 and 47.651 µA, `pump_mismatch_pct` 0.136, `vf_leak_na` -0.7225, bandwidth 3.844 MHz, phase margin 59.1° | 968.6 s |
| `pfdcp` | typical, slow, fast | see the note "Static phase error over mismatch seeds" | 374 to 498 s |

In a scratch run with the sense resistor written as 30 Ω in place of 30 kΩ, the `pfdcp` bench at typical failed, because `sink_gate` still moved by 0.38 mV in the 20 ns before `ref` started. Only seeds 1 and 4 gave figures (-9.86 and 0.64 ps).

The `power` bench at typical also printed `active_phase_error_ps` = -20.78 over its two active cycles. It has no row. The code from the second open run left the ring 0.26 % above 4.0 GHz, and the bench takes no third run. That alone moves `fb` by 10.3 ps a reference cycle, or 20.6 ps over the two cycles.
