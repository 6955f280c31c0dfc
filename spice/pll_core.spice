.subckt pll_core ref iref row0 row1 row2 row3 col0 col1 col2 col3 col4 col5 col6 col7
+ lsb0 lsb1 lsb2 lsb3 lsb4 band0 band1 band2 trim0 trim1 trim2 trim3 trim4 icp0 icp1 sel0 sel1
+ sleep pd pfd_en hold az_en div_rst q1 q2 fb clk_out vdd vss

* BIAS
* sleep turns off every branch but the DAC's, so vf is held in standby. pd turns off all.
xbias iref sleep pd ib_cp ib_buf ib_cmp1 ib_cmp2 ib_dac ib_vco ib_cml vdd vss bias

* PHASE PATH
xpfd ref fb pfd_en up upb dn dnb vdd vss pfd
xcp up upb dn dnb icp0 icp1 sleep ib_cp vf dump vdd vss cp
xbuffer vf dump sleep ib_buf vdd vss cp_buffer
xfilter vf vss loop_filter

* TRACKING ADC
xtrack vf vdac ref az_en sleep ib_cmp1 q1 vdd vss comparator
xdac row0 row1 row2 row3 col0 col1 col2 col3 col4 col5 col6 col7 lsb0 lsb1 lsb2 lsb3 lsb4
+ hold ib_dac vf vdac idac vdd vss dac

* OSCILLATOR AND DIVIDER
xvco idac band0 band1 band2 sleep ib_vco ring_p ring_n vdd vss vco
xcml ring_p ring_n sleep ib_cml clk vdd vss cml2cmos
xdivider clk div_rst sel0 sel1 fb vdd vss divider

* DUTY CORRECTION
xdcc clk trim0 trim1 trim2 trim3 trim4 sleep clk_out vdd vss dcc_trim
xdetector clk_out sleep detp detn vdd vss duty_detector
xduty detp detn ref az_en sleep ib_cmp2 q2 vdd vss comparator

* WIRE LOADS
Cw_ib_cp ib_cp vss {wire_cap}
Cw_ib_buf ib_buf vss {wire_cap}
Cw_ib_cmp1 ib_cmp1 vss {wire_cap}
Cw_ib_cmp2 ib_cmp2 vss {wire_cap}
Cw_ib_dac ib_dac vss {wire_cap}
Cw_ib_vco ib_vco vss {wire_cap}
Cw_ib_cml ib_cml vss {wire_cap}
Cw_fb fb vss {wire_cap}
Cw_up up vss {wire_cap}
Cw_upb upb vss {wire_cap}
Cw_dn dn vss {wire_cap}
Cw_dnb dnb vss {wire_cap}
Cw_vf vf vss {wire_cap}
Cw_dump dump vss {wire_cap}
Cw_vdac vdac vss {wire_cap}
Cw_idac idac vss {wire_cap}
Cw_ring_p ring_p vss {wire_cap}
Cw_ring_n ring_n vss {wire_cap}
Cw_clk clk vss {wire_cap}
Cw_detp detp vss {wire_cap}
Cw_detn detn vss {wire_cap}
.ends pll_core
