lerbridgeadc vdacgen: V_DAC generator alone with both DAC sides as its load, held after Connect
.param vbat={vh}
.param lifted={floor((2*msel+3)/3)}
.param period=909.09n
.param wake=4u
.param pulse_start={wake+4.25*period}
.param pulse_width=170n
.include $ROOT/spice/bdc_sampler.spice
.include $ROOT/spice/bdc_cdac.spice
.include $ROOT/spice/bdc_levelshift.spice
.include $ROOT/spice/bdc_bias.spice

* battery behind 15 kOhm and the 1.2 nF decap, resistor shorted for the first 3 us
vbattery battery 0 pwl(0 0 1u {vbat})
rbattery battery vh 15k
cdecap vh 0 1.2n
sbattery battery vh recharge 0 bench_switch
.model bench_switch sw vt=0.6 vh=0.1 ron=20 roff=1e12
vrecharge recharge 0 pwl(0 1.2 3u 1.2 3.01u 0)
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 0.5
cvdd vdd 0 100p

* 6 kOhm bridge at three-quarter scale
rbridge1 vex vinp {6k*(1-0.0103)}
rbridge2 vinp 0 {6k*(1+0.0103)}
rbridge3 vex vinn {6k*(1+0.0103)}
rbridge4 vinn 0 {6k*(1-0.0103)}
cpinp vinp 0 2p
cpinn vinn 0 2p

* IBIAS: 100 nA from a PMOS mirror on VDD, 1 uA for the first 1.5 us as in the chip benches
ireference mirror 0 pwl(0 1u 1.5u 1u 1.6u 100n)
xmirror_diode mirror mirror vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmirror_out ibias mirror vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbias ibias nbias pbias bias_en vdd 0 bdc_bias

* control lines at VDD, 5 ns edges through 1 kOhm, as the controller schedules them:
* bias and purge code from wake, purge off at cycle 3, lift and start code at cycle 4,
* the pulse in cycle 5, divider joined and buffer on from cycle 6, then held
vbias_en bias_en_source 0 pwl(0 0 {wake} 0 {wake+5n} {vdd})
vpurge purge_source 0 pwl(0 {vdd} {wake+2*period} {vdd} {wake+2*period+5n} 0)
vlift lift_source 0 pwl(0 0 {wake+3*period} 0 {wake+3*period+5n} {vdd})
vb10 b10_source 0 pwl(0 0 {wake} 0 {wake+5n} {vdd})
vb5 b5_source 0 pwl(0 0 {wake} 0 {wake+5n} {vdd} {wake+3*period} {vdd} {wake+3*period+5n} 0)
vsel sel_source 0 pwl(0 0 {wake} 0 {wake+5n} {vdd})
vspl spl_source 0 pwl(0 0 {pulse_start} 0 {pulse_start+2n} {vdd}
+ {pulse_start+pulse_width} {vdd} {pulse_start+pulse_width+2n} 0)
vsplex splex_source 0 pwl(0 0 {pulse_start} 0 {pulse_start+2n} {vdd}
+ {pulse_start+pulse_width+6n} {vdd} {pulse_start+pulse_width+8n} 0)
vprepare prepare_source 0 pwl(0 0 {wake+5*period} 0 {wake+5*period+5n} {vdd})
vzero zero 0 0
rbias_en bias_en_source bias_en 1k
rpurge purge_source purge 1k
rlift lift_source lift 1k
rb10 b10_source b10 1k
rb5 b5_source b5 1k
rsel sel_source sel 1k
rspl spl_source spl 1k
rsplex splex_source splex 1k
rprepare prepare_source prepare 1k

* level shifters: the generator's own lines, then the DAC lines, one shifter per group
xls_spl spl spl_h spl_hb vdd vh 0 bdc_levelshift
xls_splex splex splex_h splex_hb vdd vh 0 bdc_levelshift
xls_share prepare share_h share_hb vdd vh 0 bdc_levelshift
xls_pre prepare pre_hb pre_h vdd vh 0 bdc_levelshift
xls_ota_en prepare ota_en_h ota_en_hb vdd vh 0 bdc_levelshift
xls_purge purge purge_h purge_hb vdd vh 0 bdc_levelshift
xls_sel sel sel_h sel_hb vdd vh 0 bdc_levelshift
xls_lift lift lift_h lift_hb vdd vh 0 bdc_levelshift
xls_b10 b10 b10_h b10_hb vdd vh 0 bdc_levelshift
xls_b5 b5 b5_h b5_hb vdd vh 0 bdc_levelshift
xls_zero zero zero_h zero_hb vdd vh 0 bdc_levelshift
xls_zrst zero zrst_held zrst_held_b vdd vdd 0 bdc_levelshift

* excitation switch and samplers, Y never joined to X
xsampler vh vex vinp vinn zp zn xp xn spl_h spl_hb splex_h splex_hb zero_h zero_hb
+ zero_h zero_hb vdd vdd 0 bdc_sampler

xdut vh vex vdac vdac spl_h share_h share_hb pre_hb ota_en_h nbias 0 bdc_vdacgen

* both DAC sides: the range's cells selected from wake, the lifted ones on the rail from
* cycle 4, each gate line at the battery's level through 1 kOhm
.param high={vbat}
.param lift_at={wake+3*period}
vsel0 sel0_source 0 pwl(0 0 {wake} 0 {wake+5n} {0 < msel ? high : 0})
vselb0 selb0_source 0 pwl(0 {high} {wake} {high} {wake+5n} {0 < msel ? 0 : high})
vmb0 mb0_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {0 < lifted ? 0 : high})
rsel0 sel0_source sel0 1k
rselb0 selb0_source selb0 1k
rmb0 mb0_source mb0 1k
vsel1 sel1_source 0 pwl(0 0 {wake} 0 {wake+5n} {1 < msel ? high : 0})
vselb1 selb1_source 0 pwl(0 {high} {wake} {high} {wake+5n} {1 < msel ? 0 : high})
vmb1 mb1_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {1 < lifted ? 0 : high})
rsel1 sel1_source sel1 1k
rselb1 selb1_source selb1 1k
rmb1 mb1_source mb1 1k
vsel2 sel2_source 0 pwl(0 0 {wake} 0 {wake+5n} {2 < msel ? high : 0})
vselb2 selb2_source 0 pwl(0 {high} {wake} {high} {wake+5n} {2 < msel ? 0 : high})
vmb2 mb2_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {2 < lifted ? 0 : high})
rsel2 sel2_source sel2 1k
rselb2 selb2_source selb2 1k
rmb2 mb2_source mb2 1k
vsel3 sel3_source 0 pwl(0 0 {wake} 0 {wake+5n} {3 < msel ? high : 0})
vselb3 selb3_source 0 pwl(0 {high} {wake} {high} {wake+5n} {3 < msel ? 0 : high})
vmb3 mb3_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {3 < lifted ? 0 : high})
rsel3 sel3_source sel3 1k
rselb3 selb3_source selb3 1k
rmb3 mb3_source mb3 1k
vsel4 sel4_source 0 pwl(0 0 {wake} 0 {wake+5n} {4 < msel ? high : 0})
vselb4 selb4_source 0 pwl(0 {high} {wake} {high} {wake+5n} {4 < msel ? 0 : high})
vmb4 mb4_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {4 < lifted ? 0 : high})
rsel4 sel4_source sel4 1k
rselb4 selb4_source selb4 1k
rmb4 mb4_source mb4 1k
vsel5 sel5_source 0 pwl(0 0 {wake} 0 {wake+5n} {5 < msel ? high : 0})
vselb5 selb5_source 0 pwl(0 {high} {wake} {high} {wake+5n} {5 < msel ? 0 : high})
vmb5 mb5_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {5 < lifted ? 0 : high})
rsel5 sel5_source sel5 1k
rselb5 selb5_source selb5 1k
rmb5 mb5_source mb5 1k
vsel6 sel6_source 0 pwl(0 0 {wake} 0 {wake+5n} {6 < msel ? high : 0})
vselb6 selb6_source 0 pwl(0 {high} {wake} {high} {wake+5n} {6 < msel ? 0 : high})
vmb6 mb6_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {6 < lifted ? 0 : high})
rsel6 sel6_source sel6 1k
rselb6 selb6_source selb6 1k
rmb6 mb6_source mb6 1k
vsel7 sel7_source 0 pwl(0 0 {wake} 0 {wake+5n} {7 < msel ? high : 0})
vselb7 selb7_source 0 pwl(0 {high} {wake} {high} {wake+5n} {7 < msel ? 0 : high})
vmb7 mb7_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {7 < lifted ? 0 : high})
rsel7 sel7_source sel7 1k
rselb7 selb7_source selb7 1k
rmb7 mb7_source mb7 1k
vsel8 sel8_source 0 pwl(0 0 {wake} 0 {wake+5n} {8 < msel ? high : 0})
vselb8 selb8_source 0 pwl(0 {high} {wake} {high} {wake+5n} {8 < msel ? 0 : high})
vmb8 mb8_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {8 < lifted ? 0 : high})
rsel8 sel8_source sel8 1k
rselb8 selb8_source selb8 1k
rmb8 mb8_source mb8 1k
vsel9 sel9_source 0 pwl(0 0 {wake} 0 {wake+5n} {9 < msel ? high : 0})
vselb9 selb9_source 0 pwl(0 {high} {wake} {high} {wake+5n} {9 < msel ? 0 : high})
vmb9 mb9_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {9 < lifted ? 0 : high})
rsel9 sel9_source sel9 1k
rselb9 selb9_source selb9 1k
rmb9 mb9_source mb9 1k
vsel10 sel10_source 0 pwl(0 0 {wake} 0 {wake+5n} {10 < msel ? high : 0})
vselb10 selb10_source 0 pwl(0 {high} {wake} {high} {wake+5n} {10 < msel ? 0 : high})
vmb10 mb10_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {10 < lifted ? 0 : high})
rsel10 sel10_source sel10 1k
rselb10 selb10_source selb10 1k
rmb10 mb10_source mb10 1k
vsel11 sel11_source 0 pwl(0 0 {wake} 0 {wake+5n} {11 < msel ? high : 0})
vselb11 selb11_source 0 pwl(0 {high} {wake} {high} {wake+5n} {11 < msel ? 0 : high})
vmb11 mb11_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {11 < lifted ? 0 : high})
rsel11 sel11_source sel11 1k
rselb11 selb11_source selb11 1k
rmb11 mb11_source mb11 1k
vsel12 sel12_source 0 pwl(0 0 {wake} 0 {wake+5n} {12 < msel ? high : 0})
vselb12 selb12_source 0 pwl(0 {high} {wake} {high} {wake+5n} {12 < msel ? 0 : high})
vmb12 mb12_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {12 < lifted ? 0 : high})
rsel12 sel12_source sel12 1k
rselb12 selb12_source selb12 1k
rmb12 mb12_source mb12 1k
vsel13 sel13_source 0 pwl(0 0 {wake} 0 {wake+5n} {13 < msel ? high : 0})
vselb13 selb13_source 0 pwl(0 {high} {wake} {high} {wake+5n} {13 < msel ? 0 : high})
vmb13 mb13_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {13 < lifted ? 0 : high})
rsel13 sel13_source sel13 1k
rselb13 selb13_source selb13 1k
rmb13 mb13_source mb13 1k
vsel14 sel14_source 0 pwl(0 0 {wake} 0 {wake+5n} {14 < msel ? high : 0})
vselb14 selb14_source 0 pwl(0 {high} {wake} {high} {wake+5n} {14 < msel ? 0 : high})
vmb14 mb14_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {14 < lifted ? 0 : high})
rsel14 sel14_source sel14 1k
rselb14 selb14_source selb14 1k
rmb14 mb14_source mb14 1k
vsel15 sel15_source 0 pwl(0 0 {wake} 0 {wake+5n} {15 < msel ? high : 0})
vselb15 selb15_source 0 pwl(0 {high} {wake} {high} {wake+5n} {15 < msel ? 0 : high})
vmb15 mb15_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {15 < lifted ? 0 : high})
rsel15 sel15_source sel15 1k
rselb15 selb15_source selb15 1k
rmb15 mb15_source mb15 1k
vsel16 sel16_source 0 pwl(0 0 {wake} 0 {wake+5n} {16 < msel ? high : 0})
vselb16 selb16_source 0 pwl(0 {high} {wake} {high} {wake+5n} {16 < msel ? 0 : high})
vmb16 mb16_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {16 < lifted ? 0 : high})
rsel16 sel16_source sel16 1k
rselb16 selb16_source selb16 1k
rmb16 mb16_source mb16 1k
vsel17 sel17_source 0 pwl(0 0 {wake} 0 {wake+5n} {17 < msel ? high : 0})
vselb17 selb17_source 0 pwl(0 {high} {wake} {high} {wake+5n} {17 < msel ? 0 : high})
vmb17 mb17_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {17 < lifted ? 0 : high})
rsel17 sel17_source sel17 1k
rselb17 selb17_source selb17 1k
rmb17 mb17_source mb17 1k
vsel18 sel18_source 0 pwl(0 0 {wake} 0 {wake+5n} {18 < msel ? high : 0})
vselb18 selb18_source 0 pwl(0 {high} {wake} {high} {wake+5n} {18 < msel ? 0 : high})
vmb18 mb18_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {18 < lifted ? 0 : high})
rsel18 sel18_source sel18 1k
rselb18 selb18_source selb18 1k
rmb18 mb18_source mb18 1k
vsel19 sel19_source 0 pwl(0 0 {wake} 0 {wake+5n} {19 < msel ? high : 0})
vselb19 selb19_source 0 pwl(0 {high} {wake} {high} {wake+5n} {19 < msel ? 0 : high})
vmb19 mb19_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {19 < lifted ? 0 : high})
rsel19 sel19_source sel19 1k
rselb19 selb19_source selb19 1k
rmb19 mb19_source mb19 1k
vsel20 sel20_source 0 pwl(0 0 {wake} 0 {wake+5n} {20 < msel ? high : 0})
vselb20 selb20_source 0 pwl(0 {high} {wake} {high} {wake+5n} {20 < msel ? 0 : high})
vmb20 mb20_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {20 < lifted ? 0 : high})
rsel20 sel20_source sel20 1k
rselb20 selb20_source selb20 1k
rmb20 mb20_source mb20 1k
vsel21 sel21_source 0 pwl(0 0 {wake} 0 {wake+5n} {21 < msel ? high : 0})
vselb21 selb21_source 0 pwl(0 {high} {wake} {high} {wake+5n} {21 < msel ? 0 : high})
vmb21 mb21_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {21 < lifted ? 0 : high})
rsel21 sel21_source sel21 1k
rselb21 selb21_source selb21 1k
rmb21 mb21_source mb21 1k
vsel22 sel22_source 0 pwl(0 0 {wake} 0 {wake+5n} {22 < msel ? high : 0})
vselb22 selb22_source 0 pwl(0 {high} {wake} {high} {wake+5n} {22 < msel ? 0 : high})
vmb22 mb22_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {22 < lifted ? 0 : high})
rsel22 sel22_source sel22 1k
rselb22 selb22_source selb22 1k
rmb22 mb22_source mb22 1k
vsel23 sel23_source 0 pwl(0 0 {wake} 0 {wake+5n} {23 < msel ? high : 0})
vselb23 selb23_source 0 pwl(0 {high} {wake} {high} {wake+5n} {23 < msel ? 0 : high})
vmb23 mb23_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {23 < lifted ? 0 : high})
rsel23 sel23_source sel23 1k
rselb23 selb23_source selb23 1k
rmb23 mb23_source mb23 1k
vsel24 sel24_source 0 pwl(0 0 {wake} 0 {wake+5n} {24 < msel ? high : 0})
vselb24 selb24_source 0 pwl(0 {high} {wake} {high} {wake+5n} {24 < msel ? 0 : high})
vmb24 mb24_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {24 < lifted ? 0 : high})
rsel24 sel24_source sel24 1k
rselb24 selb24_source selb24 1k
rmb24 mb24_source mb24 1k
vsel25 sel25_source 0 pwl(0 0 {wake} 0 {wake+5n} {25 < msel ? high : 0})
vselb25 selb25_source 0 pwl(0 {high} {wake} {high} {wake+5n} {25 < msel ? 0 : high})
vmb25 mb25_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {25 < lifted ? 0 : high})
rsel25 sel25_source sel25 1k
rselb25 selb25_source selb25 1k
rmb25 mb25_source mb25 1k
vsel26 sel26_source 0 pwl(0 0 {wake} 0 {wake+5n} {26 < msel ? high : 0})
vselb26 selb26_source 0 pwl(0 {high} {wake} {high} {wake+5n} {26 < msel ? 0 : high})
vmb26 mb26_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {26 < lifted ? 0 : high})
rsel26 sel26_source sel26 1k
rselb26 selb26_source selb26 1k
rmb26 mb26_source mb26 1k
vsel27 sel27_source 0 pwl(0 0 {wake} 0 {wake+5n} {27 < msel ? high : 0})
vselb27 selb27_source 0 pwl(0 {high} {wake} {high} {wake+5n} {27 < msel ? 0 : high})
vmb27 mb27_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {27 < lifted ? 0 : high})
rsel27 sel27_source sel27 1k
rselb27 selb27_source selb27 1k
rmb27 mb27_source mb27 1k
vsel28 sel28_source 0 pwl(0 0 {wake} 0 {wake+5n} {28 < msel ? high : 0})
vselb28 selb28_source 0 pwl(0 {high} {wake} {high} {wake+5n} {28 < msel ? 0 : high})
vmb28 mb28_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {28 < lifted ? 0 : high})
rsel28 sel28_source sel28 1k
rselb28 selb28_source selb28 1k
rmb28 mb28_source mb28 1k
vsel29 sel29_source 0 pwl(0 0 {wake} 0 {wake+5n} {29 < msel ? high : 0})
vselb29 selb29_source 0 pwl(0 {high} {wake} {high} {wake+5n} {29 < msel ? 0 : high})
vmb29 mb29_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {29 < lifted ? 0 : high})
rsel29 sel29_source sel29 1k
rselb29 selb29_source selb29 1k
rmb29 mb29_source mb29 1k
vsel30 sel30_source 0 pwl(0 0 {wake} 0 {wake+5n} {30 < msel ? high : 0})
vselb30 selb30_source 0 pwl(0 {high} {wake} {high} {wake+5n} {30 < msel ? 0 : high})
vmb30 mb30_source 0 pwl(0 {high} {lift_at} {high} {lift_at+5n} {30 < lifted ? 0 : high})
rsel30 sel30_source sel30 1k
rselb30 selb30_source selb30 1k
rmb30 mb30_source mb30 1k

xdacp xp vdac vh 0 purge_h purge_hb 0
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25 selb26 selb27 selb28 selb29 selb30
+ mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7 mb8 mb9 mb10 mb11 mb12 mb13 mb14 mb15 mb16 mb17 mb18 mb19 mb20 mb21 mb22 mb23 mb24 mb25 mb26 mb27 mb28 mb29 mb30
+ zero_hb zero_hb zero_hb zero_hb zero_hb b5_hb zero_hb zero_hb zero_hb zero_hb b10_hb
+ bdc_cdac
xdacn xn vdac vh 0 purge_h purge_hb vdac
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25 selb26 selb27 selb28 selb29 selb30
+ mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7 mb8 mb9 mb10 mb11 mb12 mb13 mb14 mb15 mb16 mb17 mb18 mb19 mb20 mb21 mb22 mb23 mb24 mb25 mb26 mb27 mb28 mb29 mb30
+ zero_h zero_h zero_h zero_h zero_h b5_h zero_h zero_h zero_h zero_h b10_h
+ bdc_cdac

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vex) v(vdac) v(spl) v(xdut.exs) v(xdut.div) v(vh)
tran 10n 118u 0 100n uic
let exs = v(xdut.exs)
let div = v(xdut.div)
wrdata vdacgen.txt vdd vex vdac spl exs div vh
.endc
.end
