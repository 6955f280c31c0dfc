# Icarus cannot read the pump table

`rtl/pump_table.svh` declares the pump setting of each mode and band as an unpacked array parameter (`localparam logic [1:0] PUMP_TABLE [0:2][0:7]`), the form that the model's generator writes. Icarus Verilog 13 stops on it with "sorry: unpacked array parameters are not supported yet", and it has no packed array parameters either.

Fix: Icarus builds include a flat copy of the table, `PUMP_TABLE_FLAT`, one 48-bit constant with mode m and band b at bits m * 16 + b * 2. `scripts/pump_table.tcl` writes it into `build/rtl/` from the table, and the Makefile, `tests/logic/run.tcl` and the logic bench run it before every Icarus build. `regs` picks the copy under `__ICARUS__`, which Icarus defines, and the table itself otherwise. The generated copy is never committed. `tests/pump_table.test` holds the converter's known-answer and garbled-input tests.
