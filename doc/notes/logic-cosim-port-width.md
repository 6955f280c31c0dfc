# d_cosim hangs on a 34-bit port

The first wrapper had a single 34-bit output vector. ngspice printed the operating point and then stopped advancing, with no error.

The Icarus shim of d_cosim (`icarus_shim.c` in ngspice's source) keeps each port's value and change masks in 32-bit words and walks them with `1 << (bits - 1)`. At 34 bits the shift is out of range (x86 reduces it to 1 << 1), the mask reaches zero before every changed bit is cleared, and the loop never ends. A scratch probe module showed it: 32 output bits run and 34 hang. The Verilator shim uses the same 32-bit shifts.

We split the outputs into `dout0` (the 17 DAC lines) and `dout1` (the 17 control outputs). Every port of a wrapper for d_cosim must stay within 32 bits.

The same probe showed that element 0 of a d_cosim vector is the most significant bit of the first port, on inputs and outputs alike, so the node lists in `spice/logic.spice` run from the top bit down.
