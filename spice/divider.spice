.subckt divider clk rst sel0 sel1 fb vdd vss
Xprescaler clk rst half vdd vss div2
Xcounter half rst sel0 sel1 fb vdd vss div678
Chalf half vss {wire_cap}
.ends divider
