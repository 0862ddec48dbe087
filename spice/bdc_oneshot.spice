* bdc_oneshot: current-starved sampling one-shot with 4-bit trim

.subckt bdc_oneshot trig t0 t1 t2 t3 pbias spl splex vdd vss

* enable
xtrign trig_bar trig vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xtrigp trig_bar trig vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* source switches
* The enable and trim switches sit between VDD and the mirror sources, where they get the
* full VDD as gate drive. Switches between the drains and the ramp work near mid-rail and
* starved the current at ss_cold. A set trim bit opens its branch, so code 15 is the longest
* pulse. Widths scale with the branch current for about 1 mV drop at code 0.
xenable supply trig_bar vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xsrcb src_base vss supply vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsrc0 src0 t0 supply vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsrc1 src1 t1 supply vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsrc2 src2 t2 supply vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsrc3 src3 t3 supply vdd sg13_lv_pmos w=4u l=0.13u ng=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* mirror
* 1u/4u is one 100 nA unit, the size of the bias diode. The one-unit base sets the longest
* pulse and the 1, 2, 4, 8 units the trim.
xbase ramp pbias src_base vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmir0 ramp pbias src0 vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmir1 ramp pbias src1 vdd sg13_lv_pmos w=2u l=4u ng=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmir2 ramp pbias src2 vdd sg13_lv_pmos w=4u l=4u ng=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmir3 ramp pbias src3 vdd sg13_lv_pmos w=8u l=4u ng=8 as=2.32p ad=2.32p ps=16.58u pd=16.58u
* Turning the mirrors on draws their channel charge through pbias. Without this 1 pF it
* lifted pbias by 65 mV and stretched the code 0 pulse from 51 ns to 110 ns.
xcbias pbias vdd cap_cmim w=26u l=26u

* timing capacitor
* 57 fF puts code 13 at 170 ns at tt
xcramp ramp vss cap_cmim w=6.1u l=6.1u
* top plate and wire
cwireramp ramp vss 2f
xreset ramp trig_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* threshold
* The long PMOS lifts the ramp as soon as the inverter starts to switch, so the inverter
* spends a few ns rather than tens of ns near its threshold.
xdetn running ramp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xdetp running ramp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsnap ramp running vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* wire to five gates
cwirerunning running vss 2f
* snap damping
* With 2 fF alone the snap loop still switched so fast that about one conversion in twenty
* stopped there on 'timestep too small' or ended the pulse a solver step early. 8 fF more
* lengthens the pulse by 0.7 ns at tt.
xcsnap running vss cap_cmim w=2.3u l=2.3u

* spl
xsplan1 spl_mid trig vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsplan2 spl_bar running spl_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsplap1 spl_bar trig vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsplap2 spl_bar running vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xspln spl spl_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsplp spl spl_bar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* wire to the sampler level shifters
cwirespl spl vss 10f

* splex
* About 7 ns of RC on a buffered copy of running. rppd, because the corner and temperature
* spread of rhigh took the lag past 10 ns at ss_cold.
xlaten running_bar running vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlatep running_bar running vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrdelay running_bar late vss rppd w=0.5u l=67.5u
xcdelay late vss cap_cmim w=11.5u l=11.5u
xexn1 splex trig_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xexn2 splex late vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xexp1 ex_mid trig_bar vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xexp2 splex late ex_mid vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
* wire to the excitation level shifter
cwiresplex splex vss 10f

.ends bdc_oneshot
