# Loop bring-up from behavioural blocks to transistors

We closed the loop first with every analog block replaced by its behavioural stand-in from `benches/fixtures/behavioural.spice`, selected by `GIGA_MODELS` in the `loop` bench. That run locked at typical (settling error -1.5 ps, deterministic jitter 2.5 ps pp). It was made with an earlier version of the bench, before the changes in the notes on the reference alignment, the open-run `vf` and the comparator step.

With the present bench we then ran each block group on transistors with every other block behavioural, one group at a time, at typical. Each run made the gain fits, the run at the preset code, a settling run of 60 cycles from +40 ps and the two correction-sign runs, but not the locked run. The outcomes:

| Block on transistors | Outcome |
|---|---|
| PFD | locked, settling error -8.2 ps, code moves +2 and -1 from +10 ps and -10 ps |
| pump and buffer | the operating point failed (gmin and source stepping) |
| filter | the settling run stopped at 6.0 ns with "timestep too small" |
| comparator | a gain-fit run stopped at 8.1 ns with "timestep too small" |
| DAC | a gain-fit run stopped at 8.1 ns with "timestep too small" |
| oscillator and CML-to-CMOS | the operating point failed |
| dividers | the operating point failed |
| bias | the settling run stopped at 6.0 ns with "timestep too small" |
| corrector | the settling run stopped at 18.0 ns with "timestep too small" on a DAC line |

The filter cell is the same ideal R and C as its stand-in, so its failure, like the bias block's at the same instant, belongs to the mixed deck and not to the block. The stand-ins are step-like (tanh edges, B-source code sums and ideal current sources), and these runs cannot use the relaxed truncation tolerance that the whole transistor deck uses, so a mixed deck is harder for ngspice than either end. The operating point of a mixed deck is found cold, without the transistor deck's shared nodeset.

The whole transistor deck, which is what the `loop` bench runs, locks at typical (see the README's results). The one-group swaps stay open in `signoff/pending` and are not needed by any row. The stand-ins of the oscillator and the dividers are kept, because the specification's two-run form needs them at the corners where the whole deck is too slow.
