.subckt giga_retain ref iref rst_n clk_out vdd vss
xcore ref iref row0 row1 lsb4 div_rst q1 q2 fb clk_out vdd vss pll_core
.ends giga_retain
