# Replica amplifier wired with the wrong polarity

In the first scratch netlist of the replica bias, the replica output drove the amplifier input whose drain is the output node, so the amplifier output fell as the replica level rose. That moved the load gate the wrong way, and the loop ran to a rail (replica at 0.60 V against a 0.40 V reference).

Fix: the replica drives the input on the diode side of the pmos mirror and the reference drives the output side, so `load_bias` rises with the replica level and strengthens the nmos loads. The replica now sits within 4 mV of the reference over the band range at typical.
