# Band edges of mismatch seeds from DC operating points

## Method

A transient for each band edge of eight seeds would add 128 oscillator runs to the `vco` bench, about an hour of CPU. At typical the bench reads the seeds from DC operating points instead:

- Each nominal band at codes 0 and 1023 gets a DC operating point, and the ring's supply current there is paired with the frequency that the nominal transient of the same point measured. Two more points stretch this curve past both ends: band 0 at code 0 with the reference current at 8 uA, and band 7 at code 1023 with 13 uA, each with its own transient.
- Each seed's 16 band edges get a DC operating point of the same deck with `delvtrand` on every FinFET, and each supply current is read as a frequency off the curve by linear interpolation (`measure::frequency_at_current`). A current beyond the curve fails the bench.
- The overlap and the order of the bands follow from those frequencies, as for the nominal die (`measure::band_overlap_pct`, `measure::bands_in_order`).

The frequency of the ring follows its bias current, because the replica holds the swing. A die's own errors in its tails and its replica change its frequency at a given current by a factor that is nearly the same for every band, so the overlap, which is a ratio of frequency differences, keeps its value while the die's absolute frequencies do not (see the check below).

## Convergence

The DC decks are the transient deck without the CML-to-CMOS buffer and its loads, with a 2-fin diode on `ib_cml` in the buffer's place. The buffer is coupled to the ring by capacitors and runs from `vdd`, so it carries no DC current of the ring. While the ring rests at its balanced point, the buffer's self-biased inverters sit at their trip points and mismatch tips them one way or the other, which Newton could not follow from a nominal start. On seed 2, band 3, code 0 the ring current with and without the buffer differed by 4 ppm.

From a cold start Newton fails on this deck and ngspice falls back to gmin stepping. With the default sparse solver an operating point took about 500 iterations (3 to 4 s), and band 5 at code 1023 did not converge at all after 180 s. With KLU and `noopiter` every cold point converged in 1.2 to 4.8 s. The bench therefore solves band 0 at both codes cold, starts every other band from band 0 with its band lines, buffers and legs moved to their new levels (about 0.15 s each), and starts each seed's point from the same nominal point (about 0.15 s each). Nodes held by an ideal source stay out of every nodeset, because with them in, two nominal points stalled and ran through every fallback of ngspice for up to four minutes before failing. The same starts with the sparse solver and a tolerance of 1e-5 failed once, so every DC point uses KLU and the default tolerance.

At typical the DC points cost 30.8 s of CPU and the two end transients 28.4 s.

## Check against transients

We ran seeds 2 and 6 as full transients at codes 0 and 1023 in every band, with the bench's own transient deck and the same seeded netlist (scratch run, typical, schematic). Seed 2 has the least overlap of the eight seeds and the lowest currents. Seed 6 has the highest currents and reads its upper bands off the stretched end of the curve.

| Seed | Source | 0-1 | 1-2 | 2-3 | 3-4 | 4-5 | 5-6 | 6-7 | Least |
|---|---|---|---|---|---|---|---|---|---|
| 2 | DC and curve | 32.1 | 32.1 | 30.3 | 26.1 | 29.3 | 31.3 | 28.5 | 26.1 |
| 2 | transients | 30.6 | 32.2 | 29.8 | 26.2 | 29.9 | 32.0 | 29.2 | 26.2 |
| 6 | DC and curve | 36.7 | 35.8 | 33.7 | 34.7 | 33.3 | 33.6 | 34.6 | 33.3 |
| 6 | transients | 35.6 | 36.6 | 35.3 | 36.4 | 35.1 | 36.1 | 34.7 | 34.7 |

The rows marked DC and curve come from the bench's run at typical. The overlap of each pair of bands agrees within 2.5 points, and both methods put every band in order. The least overlap over the eight seeds lies 16 points above the row.

The absolute frequencies do not agree. Read off the curve, seed 2 runs 4 to 16 % and seed 6 runs 15 to 34 % faster than its transients show. The transients' mean supply currents lie within 0.4 % of the DC currents, so the DC currents are right and the die runs slower at a given current. In further scratch runs of seed 2 at band 3 and code 0, keeping its offsets on the bias, DAC and kit buffers and none on the ring cells put the point on the nominal curve within 0.1 %, while removing only the offsets of the four `vco_stage` cells left it 10 % below the curve, as far as with every offset in place. The replica bias's own mismatch therefore moves a die's frequency at a given current, and the method reads band overlap and order but not a seed's frequency range.
