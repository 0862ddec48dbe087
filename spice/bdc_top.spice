* lerbridgeadc analog top: every block, level shifters and line buffers

.subckt bdc_top vh vdd vss vex vinp vinn ibias spl_trim0 spl_trim1 spl_trim2 spl_trim3
+ bias_en trig zrst cmp_clk cmp_out pre share ota_en purge conn cal_sw
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30
+ m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26 m27 m28 m29 m30
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10

* line buffers into analog inputs
xbuf_bias_en bias_en_buf bias_en vdd vss sg13g2_buf_1
xbuf_trig trig_buf trig vdd vss sg13g2_buf_1
xbuf_zrst zrst_buf zrst vdd vss sg13g2_buf_1
xbuf_cmp_clk cmp_clk_buf cmp_clk vdd vss sg13g2_buf_1
xbuf_spl_trim0 spl_trim0_buf spl_trim0 vdd vss sg13g2_buf_1
xbuf_spl_trim1 spl_trim1_buf spl_trim1 vdd vss sg13g2_buf_1
xbuf_spl_trim2 spl_trim2_buf spl_trim2 vdd vss sg13g2_buf_1
xbuf_spl_trim3 spl_trim3_buf spl_trim3 vdd vss sg13g2_buf_1

* bias and sampling pulse
xbias ibias nbias pbias bias_en_buf vdd vss bdc_bias
xoneshot trig_buf spl_trim0_buf spl_trim1_buf spl_trim2_buf spl_trim3_buf pbias spl splex vdd vss bdc_oneshot

* control level shifters
xls_spl spl spl_h spl_hb vdd vh vss bdc_levelshift
xls_splex splex splex_h splex_hb vdd vh vss bdc_levelshift
xls_purge purge purge_h purge_hb vdd vh vss bdc_levelshift
xls_conn conn conn_h conn_hb vdd vh vss bdc_levelshift
xls_cal_sw cal_sw cal_sw_h cal_sw_hb vdd vh vss bdc_levelshift
xls_share share share_h share_hb vdd vh vss bdc_levelshift
xls_pre pre pre_h pre_hb vdd vh vss bdc_levelshift
xls_ota_en ota_en ota_en_h ota_en_hb vdd vh vss bdc_levelshift

* sampler, reference and comparator
xsampler vh vex vinp vinn zp zn xp xn spl_h spl_hb splex_h splex_hb cal_sw_h cal_sw_hb conn_h conn_hb zrst_buf vdd vss bdc_sampler
xvdacgen vh vex vdac vdac spl_h share_h share_hb pre_hb ota_en_h nbias vss bdc_vdacgen
xcomparator zp zn cmp_clk_buf cmp_out vdd vss bdc_comparator

* range select, lift and bit level shifters, one a line
xls_sel0 sel0 sel0_h sel0_hb vdd vh vss bdc_levelshift
xls_sel1 sel1 sel1_h sel1_hb vdd vh vss bdc_levelshift
xls_sel2 sel2 sel2_h sel2_hb vdd vh vss bdc_levelshift
xls_sel3 sel3 sel3_h sel3_hb vdd vh vss bdc_levelshift
xls_sel4 sel4 sel4_h sel4_hb vdd vh vss bdc_levelshift
xls_sel5 sel5 sel5_h sel5_hb vdd vh vss bdc_levelshift
xls_sel6 sel6 sel6_h sel6_hb vdd vh vss bdc_levelshift
xls_sel7 sel7 sel7_h sel7_hb vdd vh vss bdc_levelshift
xls_sel8 sel8 sel8_h sel8_hb vdd vh vss bdc_levelshift
xls_sel9 sel9 sel9_h sel9_hb vdd vh vss bdc_levelshift
xls_sel10 sel10 sel10_h sel10_hb vdd vh vss bdc_levelshift
xls_sel11 sel11 sel11_h sel11_hb vdd vh vss bdc_levelshift
xls_sel12 sel12 sel12_h sel12_hb vdd vh vss bdc_levelshift
xls_sel13 sel13 sel13_h sel13_hb vdd vh vss bdc_levelshift
xls_sel14 sel14 sel14_h sel14_hb vdd vh vss bdc_levelshift
xls_sel15 sel15 sel15_h sel15_hb vdd vh vss bdc_levelshift
xls_sel16 sel16 sel16_h sel16_hb vdd vh vss bdc_levelshift
xls_sel17 sel17 sel17_h sel17_hb vdd vh vss bdc_levelshift
xls_sel18 sel18 sel18_h sel18_hb vdd vh vss bdc_levelshift
xls_sel19 sel19 sel19_h sel19_hb vdd vh vss bdc_levelshift
xls_sel20 sel20 sel20_h sel20_hb vdd vh vss bdc_levelshift
xls_sel21 sel21 sel21_h sel21_hb vdd vh vss bdc_levelshift
xls_sel22 sel22 sel22_h sel22_hb vdd vh vss bdc_levelshift
xls_sel23 sel23 sel23_h sel23_hb vdd vh vss bdc_levelshift
xls_sel24 sel24 sel24_h sel24_hb vdd vh vss bdc_levelshift
xls_sel25 sel25 sel25_h sel25_hb vdd vh vss bdc_levelshift
xls_sel26 sel26 sel26_h sel26_hb vdd vh vss bdc_levelshift
xls_sel27 sel27 sel27_h sel27_hb vdd vh vss bdc_levelshift
xls_sel28 sel28 sel28_h sel28_hb vdd vh vss bdc_levelshift
xls_sel29 sel29 sel29_h sel29_hb vdd vh vss bdc_levelshift
xls_sel30 sel30 sel30_h sel30_hb vdd vh vss bdc_levelshift
xls_m0 m0 m0_h m0_hb vdd vh vss bdc_levelshift
xls_m1 m1 m1_h m1_hb vdd vh vss bdc_levelshift
xls_m2 m2 m2_h m2_hb vdd vh vss bdc_levelshift
xls_m3 m3 m3_h m3_hb vdd vh vss bdc_levelshift
xls_m4 m4 m4_h m4_hb vdd vh vss bdc_levelshift
xls_m5 m5 m5_h m5_hb vdd vh vss bdc_levelshift
xls_m6 m6 m6_h m6_hb vdd vh vss bdc_levelshift
xls_m7 m7 m7_h m7_hb vdd vh vss bdc_levelshift
xls_m8 m8 m8_h m8_hb vdd vh vss bdc_levelshift
xls_m9 m9 m9_h m9_hb vdd vh vss bdc_levelshift
xls_m10 m10 m10_h m10_hb vdd vh vss bdc_levelshift
xls_m11 m11 m11_h m11_hb vdd vh vss bdc_levelshift
xls_m12 m12 m12_h m12_hb vdd vh vss bdc_levelshift
xls_m13 m13 m13_h m13_hb vdd vh vss bdc_levelshift
xls_m14 m14 m14_h m14_hb vdd vh vss bdc_levelshift
xls_m15 m15 m15_h m15_hb vdd vh vss bdc_levelshift
xls_m16 m16 m16_h m16_hb vdd vh vss bdc_levelshift
xls_m17 m17 m17_h m17_hb vdd vh vss bdc_levelshift
xls_m18 m18 m18_h m18_hb vdd vh vss bdc_levelshift
xls_m19 m19 m19_h m19_hb vdd vh vss bdc_levelshift
xls_m20 m20 m20_h m20_hb vdd vh vss bdc_levelshift
xls_m21 m21 m21_h m21_hb vdd vh vss bdc_levelshift
xls_m22 m22 m22_h m22_hb vdd vh vss bdc_levelshift
xls_m23 m23 m23_h m23_hb vdd vh vss bdc_levelshift
xls_m24 m24 m24_h m24_hb vdd vh vss bdc_levelshift
xls_m25 m25 m25_h m25_hb vdd vh vss bdc_levelshift
xls_m26 m26 m26_h m26_hb vdd vh vss bdc_levelshift
xls_m27 m27 m27_h m27_hb vdd vh vss bdc_levelshift
xls_m28 m28 m28_h m28_hb vdd vh vss bdc_levelshift
xls_m29 m29 m29_h m29_hb vdd vh vss bdc_levelshift
xls_m30 m30 m30_h m30_hb vdd vh vss bdc_levelshift
xls_b0 b0 b0_h b0_hb vdd vh vss bdc_levelshift
xls_b1 b1 b1_h b1_hb vdd vh vss bdc_levelshift
xls_b2 b2 b2_h b2_hb vdd vh vss bdc_levelshift
xls_b3 b3 b3_h b3_hb vdd vh vss bdc_levelshift
xls_b4 b4 b4_h b4_hb vdd vh vss bdc_levelshift
xls_b5 b5 b5_h b5_hb vdd vh vss bdc_levelshift
xls_b6 b6 b6_h b6_hb vdd vh vss bdc_levelshift
xls_b7 b7 b7_h b7_hb vdd vh vss bdc_levelshift
xls_b8 b8 b8_h b8_hb vdd vh vss bdc_levelshift
xls_b9 b9 b9_h b9_hb vdd vh vss bdc_levelshift
xls_b10 b10 b10_h b10_hb vdd vh vss bdc_levelshift

* DAC sides: the P side puts a set bit on V_DAC, the N side its complement
xdacp xp vdac vh vss purge_h purge_hb vss
+ sel0_h sel1_h sel2_h sel3_h sel4_h sel5_h sel6_h sel7_h sel8_h sel9_h sel10_h sel11_h sel12_h sel13_h sel14_h sel15_h sel16_h sel17_h sel18_h sel19_h sel20_h sel21_h sel22_h sel23_h sel24_h sel25_h sel26_h sel27_h sel28_h sel29_h sel30_h
+ sel0_hb sel1_hb sel2_hb sel3_hb sel4_hb sel5_hb sel6_hb sel7_hb sel8_hb sel9_hb sel10_hb sel11_hb sel12_hb sel13_hb sel14_hb sel15_hb sel16_hb sel17_hb sel18_hb sel19_hb sel20_hb sel21_hb sel22_hb sel23_hb sel24_hb sel25_hb sel26_hb sel27_hb sel28_hb sel29_hb sel30_hb
+ m0_hb m1_hb m2_hb m3_hb m4_hb m5_hb m6_hb m7_hb m8_hb m9_hb m10_hb m11_hb m12_hb m13_hb m14_hb m15_hb m16_hb m17_hb m18_hb m19_hb m20_hb m21_hb m22_hb m23_hb m24_hb m25_hb m26_hb m27_hb m28_hb m29_hb m30_hb
+ b0_hb b1_hb b2_hb b3_hb b4_hb b5_hb b6_hb b7_hb b8_hb b9_hb b10_hb
+ bdc_cdac
xdacn xn vdac vh vss purge_h purge_hb vdac
+ sel0_h sel1_h sel2_h sel3_h sel4_h sel5_h sel6_h sel7_h sel8_h sel9_h sel10_h sel11_h sel12_h sel13_h sel14_h sel15_h sel16_h sel17_h sel18_h sel19_h sel20_h sel21_h sel22_h sel23_h sel24_h sel25_h sel26_h sel27_h sel28_h sel29_h sel30_h
+ sel0_hb sel1_hb sel2_hb sel3_hb sel4_hb sel5_hb sel6_hb sel7_hb sel8_hb sel9_hb sel10_hb sel11_hb sel12_hb sel13_hb sel14_hb sel15_hb sel16_hb sel17_hb sel18_hb sel19_hb sel20_hb sel21_hb sel22_hb sel23_hb sel24_hb sel25_hb sel26_hb sel27_hb sel28_hb sel29_hb sel30_hb
+ m0_hb m1_hb m2_hb m3_hb m4_hb m5_hb m6_hb m7_hb m8_hb m9_hb m10_hb m11_hb m12_hb m13_hb m14_hb m15_hb m16_hb m17_hb m18_hb m19_hb m20_hb m21_hb m22_hb m23_hb m24_hb m25_hb m26_hb m27_hb m28_hb m29_hb m30_hb
+ b0_h b1_h b2_h b3_h b4_h b5_h b6_h b7_h b8_h b9_h b10_h
+ bdc_cdac

.ends bdc_top
