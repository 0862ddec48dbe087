lerbridgeadc stability: V_DAC buffer loop gain with both DAC sides as its load, then V_DAC ripple
* VH at its droop minimum after the sample, about 0.22 V under the battery
.param vex={vh-0.22}
.param lifted={floor((2*msel+3)/3)}

* supplies; VH carries a 50 mVpp 1 MHz square in the transient
vsupply vdd 0 {vdd}
vhigh vh 0 dc {vex} pulse({vex-0.025} {vex+0.025} 2u 2n 2n 498n 1u)

* bias from a 100 nA SoC mirror on VDD
ireference mirror 0 100n
xmirror_diode mirror mirror vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmirror_out ibias mirror vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbias ibias nbias pbias vdd vdd 0 bdc_bias

* Prepare: sampler on so that EXS sits at 10/11 of V_EX, divider joined, buffer on
vexcitation vex 0 {vex*10/11}
vspl spl_h 0 {vex}
vsplb spl_hb 0 0
vshare share_h 0 {vex}
vshareb share_hb 0 0
vpre pre_hb 0 {vex}
vota ota_en_h 0 {vex}

* loop opened at the sense input: DC through the inductor, AC through the capacitor
lbreak vdac vfb 1g

* Floating nodes (the held EXS node, deselected top plates) get 10 pS to ground, enough for
* the operating point and far below the buffer's output conductance.
.option rshunt=1e11 itl1=500
* KLU finds no operating point for this deck, so it takes the sparse solver.
.option sparse
.nodeset v(vdac)={vex*10/11} v(vfb)={vex*10/11} v(xp)=0 v(xn)=0
cbreak vfb stimulus 1
vstimulus stimulus 0 dc 0 ac 1
xdut vh vex vdac vfb spl_h share_h share_hb pre_hb ota_en_h nbias 0 bdc_vdacgen

* both DAC sides at the range under test, lifted cells on the rail and the first trial code
vpurge purge 0 0
vpurgeb purge_b 0 {vex}
vsel0 sel0 0 {0 < msel ? vex : 0}
vselb0 selb0 0 {0 < msel ? 0 : vex}
vmb0 mb0 0 {0 < lifted ? 0 : vex}
vsel1 sel1 0 {1 < msel ? vex : 0}
vselb1 selb1 0 {1 < msel ? 0 : vex}
vmb1 mb1 0 {1 < lifted ? 0 : vex}
vsel2 sel2 0 {2 < msel ? vex : 0}
vselb2 selb2 0 {2 < msel ? 0 : vex}
vmb2 mb2 0 {2 < lifted ? 0 : vex}
vsel3 sel3 0 {3 < msel ? vex : 0}
vselb3 selb3 0 {3 < msel ? 0 : vex}
vmb3 mb3 0 {3 < lifted ? 0 : vex}
vsel4 sel4 0 {4 < msel ? vex : 0}
vselb4 selb4 0 {4 < msel ? 0 : vex}
vmb4 mb4 0 {4 < lifted ? 0 : vex}
vsel5 sel5 0 {5 < msel ? vex : 0}
vselb5 selb5 0 {5 < msel ? 0 : vex}
vmb5 mb5 0 {5 < lifted ? 0 : vex}
vsel6 sel6 0 {6 < msel ? vex : 0}
vselb6 selb6 0 {6 < msel ? 0 : vex}
vmb6 mb6 0 {6 < lifted ? 0 : vex}
vsel7 sel7 0 {7 < msel ? vex : 0}
vselb7 selb7 0 {7 < msel ? 0 : vex}
vmb7 mb7 0 {7 < lifted ? 0 : vex}
vsel8 sel8 0 {8 < msel ? vex : 0}
vselb8 selb8 0 {8 < msel ? 0 : vex}
vmb8 mb8 0 {8 < lifted ? 0 : vex}
vsel9 sel9 0 {9 < msel ? vex : 0}
vselb9 selb9 0 {9 < msel ? 0 : vex}
vmb9 mb9 0 {9 < lifted ? 0 : vex}
vsel10 sel10 0 {10 < msel ? vex : 0}
vselb10 selb10 0 {10 < msel ? 0 : vex}
vmb10 mb10 0 {10 < lifted ? 0 : vex}
vsel11 sel11 0 {11 < msel ? vex : 0}
vselb11 selb11 0 {11 < msel ? 0 : vex}
vmb11 mb11 0 {11 < lifted ? 0 : vex}
vsel12 sel12 0 {12 < msel ? vex : 0}
vselb12 selb12 0 {12 < msel ? 0 : vex}
vmb12 mb12 0 {12 < lifted ? 0 : vex}
vsel13 sel13 0 {13 < msel ? vex : 0}
vselb13 selb13 0 {13 < msel ? 0 : vex}
vmb13 mb13 0 {13 < lifted ? 0 : vex}
vsel14 sel14 0 {14 < msel ? vex : 0}
vselb14 selb14 0 {14 < msel ? 0 : vex}
vmb14 mb14 0 {14 < lifted ? 0 : vex}
vsel15 sel15 0 {15 < msel ? vex : 0}
vselb15 selb15 0 {15 < msel ? 0 : vex}
vmb15 mb15 0 {15 < lifted ? 0 : vex}
vsel16 sel16 0 {16 < msel ? vex : 0}
vselb16 selb16 0 {16 < msel ? 0 : vex}
vmb16 mb16 0 {16 < lifted ? 0 : vex}
vsel17 sel17 0 {17 < msel ? vex : 0}
vselb17 selb17 0 {17 < msel ? 0 : vex}
vmb17 mb17 0 {17 < lifted ? 0 : vex}
vsel18 sel18 0 {18 < msel ? vex : 0}
vselb18 selb18 0 {18 < msel ? 0 : vex}
vmb18 mb18 0 {18 < lifted ? 0 : vex}
vsel19 sel19 0 {19 < msel ? vex : 0}
vselb19 selb19 0 {19 < msel ? 0 : vex}
vmb19 mb19 0 {19 < lifted ? 0 : vex}
vsel20 sel20 0 {20 < msel ? vex : 0}
vselb20 selb20 0 {20 < msel ? 0 : vex}
vmb20 mb20 0 {20 < lifted ? 0 : vex}
vsel21 sel21 0 {21 < msel ? vex : 0}
vselb21 selb21 0 {21 < msel ? 0 : vex}
vmb21 mb21 0 {21 < lifted ? 0 : vex}
vsel22 sel22 0 {22 < msel ? vex : 0}
vselb22 selb22 0 {22 < msel ? 0 : vex}
vmb22 mb22 0 {22 < lifted ? 0 : vex}
vsel23 sel23 0 {23 < msel ? vex : 0}
vselb23 selb23 0 {23 < msel ? 0 : vex}
vmb23 mb23 0 {23 < lifted ? 0 : vex}
vsel24 sel24 0 {24 < msel ? vex : 0}
vselb24 selb24 0 {24 < msel ? 0 : vex}
vmb24 mb24 0 {24 < lifted ? 0 : vex}
vsel25 sel25 0 {25 < msel ? vex : 0}
vselb25 selb25 0 {25 < msel ? 0 : vex}
vmb25 mb25 0 {25 < lifted ? 0 : vex}
vsel26 sel26 0 {26 < msel ? vex : 0}
vselb26 selb26 0 {26 < msel ? 0 : vex}
vmb26 mb26 0 {26 < lifted ? 0 : vex}
vsel27 sel27 0 {27 < msel ? vex : 0}
vselb27 selb27 0 {27 < msel ? 0 : vex}
vmb27 mb27 0 {27 < lifted ? 0 : vex}
vsel28 sel28 0 {28 < msel ? vex : 0}
vselb28 selb28 0 {28 < msel ? 0 : vex}
vmb28 mb28 0 {28 < lifted ? 0 : vex}
vsel29 sel29 0 {29 < msel ? vex : 0}
vselb29 selb29 0 {29 < msel ? 0 : vex}
vmb29 mb29 0 {29 < lifted ? 0 : vex}
vsel30 sel30 0 {30 < msel ? vex : 0}
vselb30 selb30 0 {30 < msel ? 0 : vex}
vmb30 mb30 0 {30 < lifted ? 0 : vex}
vbp0 bp0 0 {vex}
vbn0 bn0 0 {0}
vbp1 bp1 0 {vex}
vbn1 bn1 0 {0}
vbp2 bp2 0 {vex}
vbn2 bn2 0 {0}
vbp3 bp3 0 {vex}
vbn3 bn3 0 {0}
vbp4 bp4 0 {vex}
vbn4 bn4 0 {0}
vbp5 bp5 0 {vex}
vbn5 bn5 0 {0}
vbp6 bp6 0 {vex}
vbn6 bn6 0 {0}
vbp7 bp7 0 {vex}
vbn7 bn7 0 {0}
vbp8 bp8 0 {vex}
vbn8 bn8 0 {0}
vbp9 bp9 0 {vex}
vbn9 bn9 0 {0}
vbp10 bp10 0 {0}
vbn10 bn10 0 {vex}
xdacp xp vdac vh 0 purge purge_b 0
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25 selb26 selb27 selb28 selb29 selb30
+ mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7 mb8 mb9 mb10 mb11 mb12 mb13 mb14 mb15 mb16 mb17 mb18 mb19 mb20 mb21 mb22 mb23 mb24 mb25 mb26 mb27 mb28 mb29 mb30
+ bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10
+ bdc_cdac
xdacn xn vdac vh 0 purge purge_b vdac
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25 selb26 selb27 selb28 selb29 selb30
+ mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7 mb8 mb9 mb10 mb11 mb12 mb13 mb14 mb15 mb16 mb17 mb18 mb19 mb20 mb21 mb22 mb23 mb24 mb25 mb26 mb27 mb28 mb29 mb30
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10
+ bdc_cdac

.control
save v(vdac) v(vfb) v(vh)
ac dec 40 1 100meg
let loop = -v(vdac)/v(vfb)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugb_hz when loop_db=0 fall=1
meas ac phase_at_ugb find loop_phase when loop_db=0 fall=1
meas ac dc_gain_db find loop_db at=1
meas ac gain_at_180_db find loop_db when loop_phase=-180 fall=1
let phase_margin_deg = 180 + phase_at_ugb
let ugb_khz = ugb_hz/1e3
let gain_margin_db = -gain_at_180_db
print phase_margin_deg ugb_khz dc_gain_db gain_margin_db
* close the loop for the ripple run
alter lbreak = 1p
alter cbreak = 1e-18
tran 2n 12u
meas tran ripple_high max v(vdac) from=8u to=12u
meas tran ripple_low min v(vdac) from=8u to=12u
let vdac_ripple_mvpp = (ripple_high - ripple_low)*1e3
print vdac_ripple_mvpp
.endc
.end
