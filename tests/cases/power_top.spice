.subckt giga_retain ref iref rst_n clk_out vdd vss
xlogic ref rst_n q1 q2 fb row0 row1
+ lsb4 div_rst vdd vss logic
xcore ref iref row0 row1 lsb4 div_rst
+ q1 q2 fb clk_out vdd vss pll_core
Cw_row0 row0 vss {wire_cap}
.ends giga_retain
