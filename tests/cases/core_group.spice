.subckt pll_core ref idac clk fb vdd vss
xbias iref sleep pd ib_cp ib_buf ib_cmp1 ib_cmp2 ib_dac ib_vco ib_cml vdd vss bias
xvco idac band0 band1 band2 sleep ib_vco ring_p ring_n vdd vss vco
xcml ring_p ring_n sleep ib_cml clk vdd vss cml2cmos
xdivider clk div_rst sel0 sel1 fb vdd vss divider
xdcc clk trim0 trim1 trim2 trim3 trim4 sleep clk_out vdd vss dcc_trim
xdetector clk_out sleep detp detn
+ vdd vss duty_detector
xduty detp detn ref az_en sleep ib_cmp2 q2 vdd vss comparator
Cw_fb fb vss {wire_cap}
.ends pll_core
