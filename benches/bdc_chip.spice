* Chip wrapper for the transistor benches: analog top, controller in Icarus through d_cosim

.subckt bdc_chip vh vdd vss vex vinp vinn ibias clk rst_n pd cal
+ msel4 msel3 msel2 msel1 msel0
+ b_os9 b_os8 b_os7 b_os6 b_os5 b_os4 b_os3 b_os2 b_os1 b_os0
+ spl_trim0 spl_trim1 spl_trim2 spl_trim3
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done

* controller inputs; the bench's own .model lines name the bridges and the compiled controller
actrl_in [clk rst_n pd cal msel4 msel3 msel2 msel1 msel0 b_os9 b_os8 b_os7 b_os6 b_os5 b_os4 b_os3 b_os2 b_os1 b_os0 cmp_out]
+ [d_clk d_rst_n d_pd d_cal d_msel4 d_msel3 d_msel2 d_msel1 d_msel0 d_b_os9 d_b_os8 d_b_os7 d_b_os6 d_b_os5 d_b_os4 d_b_os3 d_b_os2 d_b_os1 d_b_os0 d_cmp] bdc_in_bridge

* controller
actrl [d_clk d_rst_n d_pd d_cal d_msel4 d_msel3 d_msel2 d_msel1 d_msel0 d_b_os9 d_b_os8 d_b_os7 d_b_os6 d_b_os5 d_b_os4 d_b_os3 d_b_os2 d_b_os1 d_b_os0 d_cmp]
+ [d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_done d_bias_en d_pre d_share d_ota_en d_trig d_purge d_zrst d_conn d_cal_sw d_cmp_clk
+ d_sel30 d_sel29 d_sel28 d_sel27 d_sel26 d_sel25 d_sel24 d_sel23 d_sel22 d_sel21 d_sel20 d_sel19 d_sel18 d_sel17 d_sel16 d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_m30 d_m29 d_m28 d_m27 d_m26 d_m25 d_m24 d_m23 d_m22 d_m21 d_m20 d_m19 d_m18 d_m17 d_m16 d_m15 d_m14 d_m13 d_m12 d_m11 d_m10 d_m9 d_m8 d_m7 d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_m0
+ d_spare d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0] bdc_ctrl_model

* controller outputs, each into a kit buffer or a level shifter's own inverter
actrl_out [d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_done d_bias_en d_pre d_share d_ota_en d_trig d_purge d_zrst d_conn d_cal_sw d_cmp_clk
+ d_sel30 d_sel29 d_sel28 d_sel27 d_sel26 d_sel25 d_sel24 d_sel23 d_sel22 d_sel21 d_sel20 d_sel19 d_sel18 d_sel17 d_sel16 d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_m30 d_m29 d_m28 d_m27 d_m26 d_m25 d_m24 d_m23 d_m22 d_m21 d_m20 d_m19 d_m18 d_m17 d_m16 d_m15 d_m14 d_m13 d_m12 d_m11 d_m10 d_m9 d_m8 d_m7 d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_m0
+ d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0]
+ [data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done bias_en pre share ota_en trig purge zrst conn cal_sw cmp_clk
+ sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ m30 m29 m28 m27 m26 m25 m24 m23 m22 m21 m20 m19 m18 m17 m16 m15 m14 m13 m12 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 m0
+ b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] bdc_out_bridge

xtop vh vdd vss vex vinp vinn ibias spl_trim0 spl_trim1 spl_trim2 spl_trim3
+ bias_en trig zrst cmp_clk cmp_out pre share ota_en purge conn cal_sw
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30
+ m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26 m27 m28 m29 m30
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10
+ bdc_top

.ends bdc_chip
