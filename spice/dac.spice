.subckt dac row0 row1 row2 row3 col0 col1 col2 col3 col4 col5 col6 col7 lsb0 lsb1 lsb2 lsb3 lsb4 hold ib vf vdac idac vdd vss

* UNARY ARRAY
* Odd rows take their columns in reverse, so the array fills in snake order.
* Position (3,0) holds no cell.
Xunary_0_0 row1 row0 col0 ib cascode sum vdd vss dac_unary
Xunary_0_1 row1 row0 col1 ib cascode sum vdd vss dac_unary
Xunary_0_2 row1 row0 col2 ib cascode sum vdd vss dac_unary
Xunary_0_3 row1 row0 col3 ib cascode sum vdd vss dac_unary
Xunary_0_4 row1 row0 col4 ib cascode sum vdd vss dac_unary
Xunary_0_5 row1 row0 col5 ib cascode sum vdd vss dac_unary
Xunary_0_6 row1 row0 col6 ib cascode sum vdd vss dac_unary
Xunary_0_7 row1 row0 col7 ib cascode sum vdd vss dac_unary
Xunary_1_0 row2 row1 col7 ib cascode sum vdd vss dac_unary
Xunary_1_1 row2 row1 col6 ib cascode sum vdd vss dac_unary
Xunary_1_2 row2 row1 col5 ib cascode sum vdd vss dac_unary
Xunary_1_3 row2 row1 col4 ib cascode sum vdd vss dac_unary
Xunary_1_4 row2 row1 col3 ib cascode sum vdd vss dac_unary
Xunary_1_5 row2 row1 col2 ib cascode sum vdd vss dac_unary
Xunary_1_6 row2 row1 col1 ib cascode sum vdd vss dac_unary
Xunary_1_7 row2 row1 col0 ib cascode sum vdd vss dac_unary
Xunary_2_0 row3 row2 col0 ib cascode sum vdd vss dac_unary
Xunary_2_1 row3 row2 col1 ib cascode sum vdd vss dac_unary
Xunary_2_2 row3 row2 col2 ib cascode sum vdd vss dac_unary
Xunary_2_3 row3 row2 col3 ib cascode sum vdd vss dac_unary
Xunary_2_4 row3 row2 col4 ib cascode sum vdd vss dac_unary
Xunary_2_5 row3 row2 col5 ib cascode sum vdd vss dac_unary
Xunary_2_6 row3 row2 col6 ib cascode sum vdd vss dac_unary
Xunary_2_7 row3 row2 col7 ib cascode sum vdd vss dac_unary
Xunary_3_1 vss row3 col6 ib cascode sum vdd vss dac_unary
Xunary_3_2 vss row3 col5 ib cascode sum vdd vss dac_unary
Xunary_3_3 vss row3 col4 ib cascode sum vdd vss dac_unary
Xunary_3_4 vss row3 col3 ib cascode sum vdd vss dac_unary
Xunary_3_5 vss row3 col2 ib cascode sum vdd vss dac_unary
Xunary_3_6 vss row3 col1 ib cascode sum vdd vss dac_unary
Xunary_3_7 vss row3 col0 ib cascode sum vdd vss dac_unary

* BINARY CELLS, BIAS AND OUTPUT MIRROR
Xbinary lsb0 lsb1 lsb2 lsb3 lsb4 ib cascode sum vdac idac vdd vss dac_binary

* STANDBY SWITCH
Xhold hold vdac vf vdd vss hold_switch

* WIRE LOADS
Csum sum vss {wire_cap}
Ccascode cascode vss {wire_cap}
.ends dac
