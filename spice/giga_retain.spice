.subckt giga_retain ref iref rst_n clk_out vdd vss
xlogic ref rst_n q1 q2 fb row0 row1 row2 row3 col0 col1 col2 col3 col4 col5 col6 col7 lsb0 lsb1 lsb2
+ lsb3 lsb4 band0 band1 band2 trim0 trim1 trim2 trim3 trim4 icp0 icp1 sel0 sel1 sleep pd pfd_en hold az_en
+ div_rst vdd vss logic
xcore ref iref row0 row1 row2 row3 col0 col1 col2 col3 col4 col5 col6 col7 lsb0 lsb1 lsb2 lsb3 lsb4
+ band0 band1 band2 trim0 trim1 trim2 trim3 trim4 icp0 icp1 sel0 sel1 sleep pd pfd_en hold az_en div_rst
+ q1 q2 fb clk_out vdd vss pll_core

* WIRE LOADS
Cw_row0 row0 vss {wire_cap}
Cw_row1 row1 vss {wire_cap}
Cw_row2 row2 vss {wire_cap}
Cw_row3 row3 vss {wire_cap}
Cw_col0 col0 vss {wire_cap}
Cw_col1 col1 vss {wire_cap}
Cw_col2 col2 vss {wire_cap}
Cw_col3 col3 vss {wire_cap}
Cw_col4 col4 vss {wire_cap}
Cw_col5 col5 vss {wire_cap}
Cw_col6 col6 vss {wire_cap}
Cw_col7 col7 vss {wire_cap}
Cw_lsb0 lsb0 vss {wire_cap}
Cw_lsb1 lsb1 vss {wire_cap}
Cw_lsb2 lsb2 vss {wire_cap}
Cw_lsb3 lsb3 vss {wire_cap}
Cw_lsb4 lsb4 vss {wire_cap}
Cw_band0 band0 vss {wire_cap}
Cw_band1 band1 vss {wire_cap}
Cw_band2 band2 vss {wire_cap}
Cw_trim0 trim0 vss {wire_cap}
Cw_trim1 trim1 vss {wire_cap}
Cw_trim2 trim2 vss {wire_cap}
Cw_trim3 trim3 vss {wire_cap}
Cw_trim4 trim4 vss {wire_cap}
Cw_icp0 icp0 vss {wire_cap}
Cw_icp1 icp1 vss {wire_cap}
Cw_sel0 sel0 vss {wire_cap}
Cw_sel1 sel1 vss {wire_cap}
Cw_sleep sleep vss {wire_cap}
Cw_pd pd vss {wire_cap}
Cw_pfd_en pfd_en vss {wire_cap}
Cw_hold hold vss {wire_cap}
Cw_az_en az_en vss {wire_cap}
Cw_div_rst div_rst vss {wire_cap}
Cw_q1 q1 vss {wire_cap}
Cw_q2 q2 vss {wire_cap}
.ends giga_retain
