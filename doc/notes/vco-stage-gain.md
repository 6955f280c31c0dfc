# Ring stopped at its balanced point at high tail current

The first scratch rings settled at their balanced operating point instead of oscillating once the tail current rose. A four-stage differential ring needs a small-signal gain of at least 1.41 in every stage, because each stage must give 45 degrees of phase, and these stages fell below it.

- With an nmos pair (8 fins) and pmos symmetric loads at 0.7 V, the ring oscillated at 50 and 100 uA a stage and sat at balance from 200 uA up. The pair ran at 12 uA a fin, where gm/Id is low, and the triode load holds only about 0.1 V of drop at balance against 0.3 V at full current.
- With a pmos slvt pair of 24 fins and nmos loads, typical was fine but the slow corner lost its swing above 250 uA and stopped at 300 uA.
- Raising the biased load from 16 to 24 fins stopped the ring at slow as well. The replica then drives `load_bias` lower, and the balanced level fell to 0.08 V, where the triode load has its lowest resistance.

Fix: a pmos slvt pair of 96 fins (1 to 3 uA a fin over the range), an 8-fin diode clamp and a 16-fin biased load on each output, and a 96-fin tail of 60 nm. Every band and code point of the `vco` bench (96 to 296 uA a stage) now oscillates at typical, slow and fast, and with a stand-in for the DAC at the four crossed corners.
