* bdc_cdac: one side of the split capacitive DAC
.subckt bdc_cdac x vdac vh vss purge purge_b lower_ref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27
+ sel28 sel29 sel30 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12
+ selb13 selb14 selb15 selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25 selb26
+ selb27 selb28 selb29 selb30 mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7 mb8 mb9 mb10 mb11 mb12 mb13 mb14 mb15
+ mb16 mb17 mb18 mb19 mb20 mb21 mb22 mb23 mb24 mb25 mb26 mb27 mb28 mb29 mb30 bb0 bb1 bb2 bb3 bb4 bb5
+ bb6 bb7 bb8 bb9 bb10

* purge
* L=0.6u keeps the leakage from the held top plate near 2 pA at 85 C.
xpurge x purge vss vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* lower node purge
* The lower node floats behind the bridge capacitor, so it is purged to lower_ref with
* the lower plates in their purge state. The P side purges to ground with its plates on
* ground, the N side to the rail with its plates on the rail (the complement), so each
* lower bit the SAR sets moves the node towards the other end and never past it. Purged
* to ground, the N side was pulled 1.3 V below ground and its bits weighed half.
xpurgelown lower purge lower_ref vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpurgelowp lower purge_b lower_ref vh sg13_hv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* top-plate bus and lower node wiring
cwx x vss 40f
cwlower lower vss 2f

* unary cells: selection gate, C_M, bottom-plate driver
* The PMOS of the gate carries x near 2 V and the NMOS only near ground, so the
* NMOS is small and long: a deselected unit's NMOS sits with x across it for the
* whole conversion, and at 85 C a short one drains x by 40 uV/us at MSEL 12.
* C_M is sized so that C_X is 1412 C_u at MSEL 31, wire and junctions included.
* Each driver settles its plate to 1 mV within 75 ns of the shifter's input. Its
* PMOS body is on vdac, which avoids body effect and keeps the well off VH.
* The wire caps are the top-plate stub and the C_M bottom plate to substrate.

* unary 0
xseln0 x sel0 top0 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp0 x selb0 top0 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm0 top0 bot0 cap_cmim w=16.84u l=16.84u
xdrvp0 bot0 mb0 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn0 bot0 mb0 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop0 top0 vss 1.5f
cwbot0 bot0 vss 5f

* unary 1
xseln1 x sel1 top1 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp1 x selb1 top1 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm1 top1 bot1 cap_cmim w=16.84u l=16.84u
xdrvp1 bot1 mb1 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn1 bot1 mb1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop1 top1 vss 1.5f
cwbot1 bot1 vss 5f

* unary 2
xseln2 x sel2 top2 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp2 x selb2 top2 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm2 top2 bot2 cap_cmim w=16.84u l=16.84u
xdrvp2 bot2 mb2 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn2 bot2 mb2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop2 top2 vss 1.5f
cwbot2 bot2 vss 5f

* unary 3
xseln3 x sel3 top3 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp3 x selb3 top3 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm3 top3 bot3 cap_cmim w=16.84u l=16.84u
xdrvp3 bot3 mb3 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn3 bot3 mb3 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop3 top3 vss 1.5f
cwbot3 bot3 vss 5f

* unary 4
xseln4 x sel4 top4 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp4 x selb4 top4 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm4 top4 bot4 cap_cmim w=16.84u l=16.84u
xdrvp4 bot4 mb4 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn4 bot4 mb4 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop4 top4 vss 1.5f
cwbot4 bot4 vss 5f

* unary 5
xseln5 x sel5 top5 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp5 x selb5 top5 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm5 top5 bot5 cap_cmim w=16.84u l=16.84u
xdrvp5 bot5 mb5 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn5 bot5 mb5 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop5 top5 vss 1.5f
cwbot5 bot5 vss 5f

* unary 6
xseln6 x sel6 top6 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp6 x selb6 top6 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm6 top6 bot6 cap_cmim w=16.84u l=16.84u
xdrvp6 bot6 mb6 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn6 bot6 mb6 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop6 top6 vss 1.5f
cwbot6 bot6 vss 5f

* unary 7
xseln7 x sel7 top7 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp7 x selb7 top7 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm7 top7 bot7 cap_cmim w=16.84u l=16.84u
xdrvp7 bot7 mb7 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn7 bot7 mb7 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop7 top7 vss 1.5f
cwbot7 bot7 vss 5f

* unary 8
xseln8 x sel8 top8 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp8 x selb8 top8 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm8 top8 bot8 cap_cmim w=16.84u l=16.84u
xdrvp8 bot8 mb8 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn8 bot8 mb8 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop8 top8 vss 1.5f
cwbot8 bot8 vss 5f

* unary 9
xseln9 x sel9 top9 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp9 x selb9 top9 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm9 top9 bot9 cap_cmim w=16.84u l=16.84u
xdrvp9 bot9 mb9 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn9 bot9 mb9 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop9 top9 vss 1.5f
cwbot9 bot9 vss 5f

* unary 10
xseln10 x sel10 top10 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp10 x selb10 top10 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm10 top10 bot10 cap_cmim w=16.84u l=16.84u
xdrvp10 bot10 mb10 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn10 bot10 mb10 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop10 top10 vss 1.5f
cwbot10 bot10 vss 5f

* unary 11
xseln11 x sel11 top11 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp11 x selb11 top11 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm11 top11 bot11 cap_cmim w=16.84u l=16.84u
xdrvp11 bot11 mb11 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn11 bot11 mb11 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop11 top11 vss 1.5f
cwbot11 bot11 vss 5f

* unary 12
xseln12 x sel12 top12 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp12 x selb12 top12 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm12 top12 bot12 cap_cmim w=16.84u l=16.84u
xdrvp12 bot12 mb12 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn12 bot12 mb12 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop12 top12 vss 1.5f
cwbot12 bot12 vss 5f

* unary 13
xseln13 x sel13 top13 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp13 x selb13 top13 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm13 top13 bot13 cap_cmim w=16.84u l=16.84u
xdrvp13 bot13 mb13 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn13 bot13 mb13 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop13 top13 vss 1.5f
cwbot13 bot13 vss 5f

* unary 14
xseln14 x sel14 top14 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp14 x selb14 top14 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm14 top14 bot14 cap_cmim w=16.84u l=16.84u
xdrvp14 bot14 mb14 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn14 bot14 mb14 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop14 top14 vss 1.5f
cwbot14 bot14 vss 5f

* unary 15
xseln15 x sel15 top15 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp15 x selb15 top15 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm15 top15 bot15 cap_cmim w=16.84u l=16.84u
xdrvp15 bot15 mb15 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn15 bot15 mb15 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop15 top15 vss 1.5f
cwbot15 bot15 vss 5f

* unary 16
xseln16 x sel16 top16 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp16 x selb16 top16 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm16 top16 bot16 cap_cmim w=16.84u l=16.84u
xdrvp16 bot16 mb16 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn16 bot16 mb16 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop16 top16 vss 1.5f
cwbot16 bot16 vss 5f

* unary 17
xseln17 x sel17 top17 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp17 x selb17 top17 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm17 top17 bot17 cap_cmim w=16.84u l=16.84u
xdrvp17 bot17 mb17 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn17 bot17 mb17 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop17 top17 vss 1.5f
cwbot17 bot17 vss 5f

* unary 18
xseln18 x sel18 top18 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp18 x selb18 top18 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm18 top18 bot18 cap_cmim w=16.84u l=16.84u
xdrvp18 bot18 mb18 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn18 bot18 mb18 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop18 top18 vss 1.5f
cwbot18 bot18 vss 5f

* unary 19
xseln19 x sel19 top19 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp19 x selb19 top19 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm19 top19 bot19 cap_cmim w=16.84u l=16.84u
xdrvp19 bot19 mb19 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn19 bot19 mb19 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop19 top19 vss 1.5f
cwbot19 bot19 vss 5f

* unary 20
xseln20 x sel20 top20 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp20 x selb20 top20 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm20 top20 bot20 cap_cmim w=16.84u l=16.84u
xdrvp20 bot20 mb20 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn20 bot20 mb20 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop20 top20 vss 1.5f
cwbot20 bot20 vss 5f

* unary 21
xseln21 x sel21 top21 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp21 x selb21 top21 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm21 top21 bot21 cap_cmim w=16.84u l=16.84u
xdrvp21 bot21 mb21 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn21 bot21 mb21 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop21 top21 vss 1.5f
cwbot21 bot21 vss 5f

* unary 22
xseln22 x sel22 top22 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp22 x selb22 top22 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm22 top22 bot22 cap_cmim w=16.84u l=16.84u
xdrvp22 bot22 mb22 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn22 bot22 mb22 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop22 top22 vss 1.5f
cwbot22 bot22 vss 5f

* unary 23
xseln23 x sel23 top23 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp23 x selb23 top23 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm23 top23 bot23 cap_cmim w=16.84u l=16.84u
xdrvp23 bot23 mb23 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn23 bot23 mb23 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop23 top23 vss 1.5f
cwbot23 bot23 vss 5f

* unary 24
xseln24 x sel24 top24 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp24 x selb24 top24 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm24 top24 bot24 cap_cmim w=16.84u l=16.84u
xdrvp24 bot24 mb24 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn24 bot24 mb24 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop24 top24 vss 1.5f
cwbot24 bot24 vss 5f

* unary 25
xseln25 x sel25 top25 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp25 x selb25 top25 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm25 top25 bot25 cap_cmim w=16.84u l=16.84u
xdrvp25 bot25 mb25 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn25 bot25 mb25 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop25 top25 vss 1.5f
cwbot25 bot25 vss 5f

* unary 26
xseln26 x sel26 top26 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp26 x selb26 top26 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm26 top26 bot26 cap_cmim w=16.84u l=16.84u
xdrvp26 bot26 mb26 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn26 bot26 mb26 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop26 top26 vss 1.5f
cwbot26 bot26 vss 5f

* unary 27
xseln27 x sel27 top27 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp27 x selb27 top27 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm27 top27 bot27 cap_cmim w=16.84u l=16.84u
xdrvp27 bot27 mb27 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn27 bot27 mb27 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop27 top27 vss 1.5f
cwbot27 bot27 vss 5f

* unary 28
xseln28 x sel28 top28 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp28 x selb28 top28 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm28 top28 bot28 cap_cmim w=16.84u l=16.84u
xdrvp28 bot28 mb28 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn28 bot28 mb28 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop28 top28 vss 1.5f
cwbot28 bot28 vss 5f

* unary 29
xseln29 x sel29 top29 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp29 x selb29 top29 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm29 top29 bot29 cap_cmim w=16.84u l=16.84u
xdrvp29 bot29 mb29 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn29 bot29 mb29 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop29 top29 vss 1.5f
cwbot29 bot29 vss 5f

* unary 30
xseln30 x sel30 top30 vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xselp30 x selb30 top30 vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcm30 top30 bot30 cap_cmim w=16.84u l=16.84u
xdrvp30 bot30 mb30 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvn30 bot30 mb30 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cwtop30 top30 vss 1.5f
cwbot30 bot30 vss 5f

* binary array
* Every weight is built from 2.5u x 2.5u units (C_u, 9.8 fF), and one driver size
* serves all bits.

* bit 10, 16 C_u on x
xbdrvp10 bbot10 bb10 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbdrvn10 bbot10 bb10 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcb10_0 x bbot10 cap_cmim w=2.5u l=2.5u
xcb10_1 x bbot10 cap_cmim w=2.5u l=2.5u
xcb10_2 x bbot10 cap_cmim w=2.5u l=2.5u
xcb10_3 x bbot10 cap_cmim w=2.5u l=2.5u
xcb10_4 x bbot10 cap_cmim w=2.5u l=2.5u
xcb10_5 x bbot10 cap_cmim w=2.5u l=2.5u
xcb10_6 x bbot10 cap_cmim w=2.5u l=2.5u
xcb10_7 x bbot10 cap_cmim w=2.5u l=2.5u
xcb10_8 x bbot10 cap_cmim w=2.5u l=2.5u
xcb10_9 x bbot10 cap_cmim w=2.5u l=2.5u
xcb10_10 x bbot10 cap_cmim w=2.5u l=2.5u
xcb10_11 x bbot10 cap_cmim w=2.5u l=2.5u
xcb10_12 x bbot10 cap_cmim w=2.5u l=2.5u
xcb10_13 x bbot10 cap_cmim w=2.5u l=2.5u
xcb10_14 x bbot10 cap_cmim w=2.5u l=2.5u
xcb10_15 x bbot10 cap_cmim w=2.5u l=2.5u
cwbbot10 bbot10 vss 2f

* bit 9, 8 C_u on x
xbdrvp9 bbot9 bb9 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbdrvn9 bbot9 bb9 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcb9_0 x bbot9 cap_cmim w=2.5u l=2.5u
xcb9_1 x bbot9 cap_cmim w=2.5u l=2.5u
xcb9_2 x bbot9 cap_cmim w=2.5u l=2.5u
xcb9_3 x bbot9 cap_cmim w=2.5u l=2.5u
xcb9_4 x bbot9 cap_cmim w=2.5u l=2.5u
xcb9_5 x bbot9 cap_cmim w=2.5u l=2.5u
xcb9_6 x bbot9 cap_cmim w=2.5u l=2.5u
xcb9_7 x bbot9 cap_cmim w=2.5u l=2.5u
cwbbot9 bbot9 vss 2f

* bit 8, 4 C_u on x
xbdrvp8 bbot8 bb8 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbdrvn8 bbot8 bb8 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcb8_0 x bbot8 cap_cmim w=2.5u l=2.5u
xcb8_1 x bbot8 cap_cmim w=2.5u l=2.5u
xcb8_2 x bbot8 cap_cmim w=2.5u l=2.5u
xcb8_3 x bbot8 cap_cmim w=2.5u l=2.5u
cwbbot8 bbot8 vss 2f

* bit 7, 2 C_u on x
xbdrvp7 bbot7 bb7 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbdrvn7 bbot7 bb7 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcb7_0 x bbot7 cap_cmim w=2.5u l=2.5u
xcb7_1 x bbot7 cap_cmim w=2.5u l=2.5u
cwbbot7 bbot7 vss 2f

* bit 6, 2 C_u on x
xbdrvp6 bbot6 bb6 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbdrvn6 bbot6 bb6 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcb6_0 x bbot6 cap_cmim w=2.5u l=2.5u
xcb6_1 x bbot6 cap_cmim w=2.5u l=2.5u
cwbbot6 bbot6 vss 2f

* bit 5, 1 C_u on x
xbdrvp5 bbot5 bb5 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbdrvn5 bbot5 bb5 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcb5_0 x bbot5 cap_cmim w=2.5u l=2.5u
cwbbot5 bbot5 vss 2f

* bridge capacitor
* One C_u plus 1/31 of the lower node's wiring and purge junction, so the
* lower array's 31 C_u weigh 31/32 C_u at x. Its bottom plate faces x, so
* the plate's substrate load lands on x and not on the lower node.
xcbridge lower x cap_cmim w=2.51u l=2.51u

* bit 4, 16 C_u on lower
xbdrvp4 bbot4 bb4 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbdrvn4 bbot4 bb4 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcb4_0 lower bbot4 cap_cmim w=2.5u l=2.5u
xcb4_1 lower bbot4 cap_cmim w=2.5u l=2.5u
xcb4_2 lower bbot4 cap_cmim w=2.5u l=2.5u
xcb4_3 lower bbot4 cap_cmim w=2.5u l=2.5u
xcb4_4 lower bbot4 cap_cmim w=2.5u l=2.5u
xcb4_5 lower bbot4 cap_cmim w=2.5u l=2.5u
xcb4_6 lower bbot4 cap_cmim w=2.5u l=2.5u
xcb4_7 lower bbot4 cap_cmim w=2.5u l=2.5u
xcb4_8 lower bbot4 cap_cmim w=2.5u l=2.5u
xcb4_9 lower bbot4 cap_cmim w=2.5u l=2.5u
xcb4_10 lower bbot4 cap_cmim w=2.5u l=2.5u
xcb4_11 lower bbot4 cap_cmim w=2.5u l=2.5u
xcb4_12 lower bbot4 cap_cmim w=2.5u l=2.5u
xcb4_13 lower bbot4 cap_cmim w=2.5u l=2.5u
xcb4_14 lower bbot4 cap_cmim w=2.5u l=2.5u
xcb4_15 lower bbot4 cap_cmim w=2.5u l=2.5u
cwbbot4 bbot4 vss 2f

* bit 3, 8 C_u on lower
xbdrvp3 bbot3 bb3 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbdrvn3 bbot3 bb3 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcb3_0 lower bbot3 cap_cmim w=2.5u l=2.5u
xcb3_1 lower bbot3 cap_cmim w=2.5u l=2.5u
xcb3_2 lower bbot3 cap_cmim w=2.5u l=2.5u
xcb3_3 lower bbot3 cap_cmim w=2.5u l=2.5u
xcb3_4 lower bbot3 cap_cmim w=2.5u l=2.5u
xcb3_5 lower bbot3 cap_cmim w=2.5u l=2.5u
xcb3_6 lower bbot3 cap_cmim w=2.5u l=2.5u
xcb3_7 lower bbot3 cap_cmim w=2.5u l=2.5u
cwbbot3 bbot3 vss 2f

* bit 2, 4 C_u on lower
xbdrvp2 bbot2 bb2 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbdrvn2 bbot2 bb2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcb2_0 lower bbot2 cap_cmim w=2.5u l=2.5u
xcb2_1 lower bbot2 cap_cmim w=2.5u l=2.5u
xcb2_2 lower bbot2 cap_cmim w=2.5u l=2.5u
xcb2_3 lower bbot2 cap_cmim w=2.5u l=2.5u
cwbbot2 bbot2 vss 2f

* bit 1, 2 C_u on lower
xbdrvp1 bbot1 bb1 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbdrvn1 bbot1 bb1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcb1_0 lower bbot1 cap_cmim w=2.5u l=2.5u
xcb1_1 lower bbot1 cap_cmim w=2.5u l=2.5u
cwbbot1 bbot1 vss 2f

* bit 0, 1 C_u on lower
xbdrvp0 bbot0 bb0 vdac vdac sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbdrvn0 bbot0 bb0 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcb0_0 lower bbot0 cap_cmim w=2.5u l=2.5u
cwbbot0 bbot0 vss 2f
.ends bdc_cdac
