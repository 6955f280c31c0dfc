.subckt logic ref rst_n q1 q2 fb row0 row1 row2 row3 col0 col1 col2 col3 col4 col5 col6 col7
+ lsb0 lsb1 lsb2 lsb3 lsb4 band0 band1 band2 trim0 trim1 trim2 trim3 trim4 icp0 icp1
+ sel0 sel1 sleep pd pfd_en hold az_en div_rst vdd vss

* INPUT BUFFERS
Xin_ref vss vdd ref ref_buffered BUFx2_ASAP7_75t_R
Xin_rst_n vss vdd rst_n rst_n_buffered BUFx2_ASAP7_75t_R
Xin_q1 vss vdd q1 q1_buffered BUFx2_ASAP7_75t_R
Xin_q2 vss vdd q2 q2_buffered BUFx2_ASAP7_75t_R
Xin_fb vss vdd fb fb_buffered BUFx2_ASAP7_75t_R
* Each input buffer drives the logic's own pins as well as its wire: about two
* kit cell inputs (0.47 to 0.53 fF each in the kit's typical Liberty).
Cref_buffered ref_buffered vss {wire_cap + 1f}
Crst_n_buffered rst_n_buffered vss {wire_cap + 1f}
Cq1_buffered q1_buffered vss {wire_cap + 1f}
Cq2_buffered q2_buffered vss {wire_cap + 1f}
Cfb_buffered fb_buffered vss {wire_cap + 1f}

* BRIDGES IN
.model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
Ain [ref_buffered rst_n_buffered q1_buffered q2_buffered fb_buffered]
+ [ref_digital rst_n_digital q1_digital q2_digital fb_digital] logic_adc

* LOGIC
* d_cosim hands vector element 0 to the most significant bit of the first port,
* so the inputs run from din[4] down and the outputs from dout0[16] and then
* dout1[18] down. The deck defines giga_logic because its sim_args carry the
* presets of each run.
Alogic [fb_digital q2_digital q1_digital rst_n_digital ref_digital]
+ [lsb4_digital lsb3_digital lsb2_digital lsb1_digital lsb0_digital
+ col7_digital col6_digital col5_digital col4_digital col3_digital col2_digital col1_digital col0_digital
+ row3_digital row2_digital row1_digital row0_digital
+ lock_digital div_rst_digital az_en_digital hold_digital pfd_en_digital pd_digital sleep_digital
+ sel1_digital sel0_digital icp1_digital icp0_digital
+ trim4_digital trim3_digital trim2_digital trim1_digital trim0_digital
+ band2_digital band1_digital band0_digital] giga_logic

* BRIDGES OUT
.model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
Aout [row0_digital row1_digital row2_digital row3_digital
+ col0_digital col1_digital col2_digital col3_digital col4_digital col5_digital col6_digital col7_digital
+ lsb0_digital lsb1_digital lsb2_digital lsb3_digital lsb4_digital
+ band0_digital band1_digital band2_digital
+ trim0_digital trim1_digital trim2_digital trim3_digital trim4_digital
+ icp0_digital icp1_digital sel0_digital sel1_digital
+ sleep_digital pd_digital pfd_en_digital hold_digital az_en_digital div_rst_digital lock_digital]
+ [row0_bridge row1_bridge row2_bridge row3_bridge
+ col0_bridge col1_bridge col2_bridge col3_bridge col4_bridge col5_bridge col6_bridge col7_bridge
+ lsb0_bridge lsb1_bridge lsb2_bridge lsb3_bridge lsb4_bridge
+ band0_bridge band1_bridge band2_bridge
+ trim0_bridge trim1_bridge trim2_bridge trim3_bridge trim4_bridge
+ icp0_bridge icp1_bridge sel0_bridge sel1_bridge
+ sleep_bridge pd_bridge pfd_en_bridge hold_bridge az_en_bridge div_rst_bridge lock] logic_dac

* OUTPUT BUFFERS
Xout_row0 vss vdd row0_bridge row0 BUFx2_ASAP7_75t_R
Xout_row1 vss vdd row1_bridge row1 BUFx2_ASAP7_75t_R
Xout_row2 vss vdd row2_bridge row2 BUFx2_ASAP7_75t_R
Xout_row3 vss vdd row3_bridge row3 BUFx2_ASAP7_75t_R
Xout_col0 vss vdd col0_bridge col0 BUFx2_ASAP7_75t_R
Xout_col1 vss vdd col1_bridge col1 BUFx2_ASAP7_75t_R
Xout_col2 vss vdd col2_bridge col2 BUFx2_ASAP7_75t_R
Xout_col3 vss vdd col3_bridge col3 BUFx2_ASAP7_75t_R
Xout_col4 vss vdd col4_bridge col4 BUFx2_ASAP7_75t_R
Xout_col5 vss vdd col5_bridge col5 BUFx2_ASAP7_75t_R
Xout_col6 vss vdd col6_bridge col6 BUFx2_ASAP7_75t_R
Xout_col7 vss vdd col7_bridge col7 BUFx2_ASAP7_75t_R
Xout_lsb0 vss vdd lsb0_bridge lsb0 BUFx2_ASAP7_75t_R
Xout_lsb1 vss vdd lsb1_bridge lsb1 BUFx2_ASAP7_75t_R
Xout_lsb2 vss vdd lsb2_bridge lsb2 BUFx2_ASAP7_75t_R
Xout_lsb3 vss vdd lsb3_bridge lsb3 BUFx2_ASAP7_75t_R
Xout_lsb4 vss vdd lsb4_bridge lsb4 BUFx2_ASAP7_75t_R
Xout_band0 vss vdd band0_bridge band0 BUFx2_ASAP7_75t_R
Xout_band1 vss vdd band1_bridge band1 BUFx2_ASAP7_75t_R
Xout_band2 vss vdd band2_bridge band2 BUFx2_ASAP7_75t_R
Xout_trim0 vss vdd trim0_bridge trim0 BUFx2_ASAP7_75t_R
Xout_trim1 vss vdd trim1_bridge trim1 BUFx2_ASAP7_75t_R
Xout_trim2 vss vdd trim2_bridge trim2 BUFx2_ASAP7_75t_R
Xout_trim3 vss vdd trim3_bridge trim3 BUFx2_ASAP7_75t_R
Xout_trim4 vss vdd trim4_bridge trim4 BUFx2_ASAP7_75t_R
Xout_icp0 vss vdd icp0_bridge icp0 BUFx2_ASAP7_75t_R
Xout_icp1 vss vdd icp1_bridge icp1 BUFx2_ASAP7_75t_R
Xout_sel0 vss vdd sel0_bridge sel0 BUFx2_ASAP7_75t_R
Xout_sel1 vss vdd sel1_bridge sel1 BUFx2_ASAP7_75t_R
Xout_sleep vss vdd sleep_bridge sleep BUFx2_ASAP7_75t_R
Xout_pd vss vdd pd_bridge pd BUFx2_ASAP7_75t_R
Xout_pfd_en vss vdd pfd_en_bridge pfd_en BUFx2_ASAP7_75t_R
Xout_hold vss vdd hold_bridge hold BUFx2_ASAP7_75t_R
Xout_az_en vss vdd az_en_bridge az_en BUFx2_ASAP7_75t_R
Xout_div_rst vss vdd div_rst_bridge div_rst BUFx2_ASAP7_75t_R

* The lock flag drives no block. It is a node for benches to probe (xlogic.lock).
Clock lock vss {wire_cap}
.ends logic
