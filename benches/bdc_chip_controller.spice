* Chip wrapper for the controller part of the energy bench: the synthesised controller as kit
* cells, the first stage of every line it drives, and the comparator's output replayed from the
* analog part. benches/energy.py writes the two included files into the run folder.

.subckt bdc_chip vh vdd vss vex vinp vinn ibias clk rst_n pd cal
+ msel4 msel3 msel2 msel1 msel0
+ b_os9 b_os8 b_os7 b_os6 b_os5 b_os4 b_os3 b_os2 b_os1 b_os0
+ spl_trim0 spl_trim1 spl_trim2 spl_trim3
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done

* the controller alone on the energy meter
vcontroller_meter vdd vdd_controller 0
xcontroller vdd_controller vss clk rst_n pd cal msel0 msel1 msel2 msel3 msel4
+ b_os0 b_os1 b_os2 b_os3 b_os4 b_os5 b_os6 b_os7 b_os8 b_os9 cmp_out
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 done
+ bias_en pre share ota_en trig purge zrst conn cal_sw cmp_clk
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30
+ m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26 m27 m28 m29 m30
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10
+ bdc_ctrl_gates

* The receivers run on their own supplies, so the controller's VDD only charges their inputs.
* Their own switching is counted in the analog part.
vreceivers_vdd vdd_receivers vss pwl(0 0 1u {vdd})
vreceivers_vh vh_receivers vss pwl(0 0 1u {vbat})
.include receivers.spice
.include comparator.spice

.ends bdc_chip
