lerbridgeadc energy: one conversion with the synthesised controller as kit transistors
.param vbat={vh}
.param imbalance=0.0103
.param msel=31
.param cal=0
.param b_os=512
.param trim=13
.include $ROOT/benches/single.spice
.include $ROOT/benches/board.spice
.include $ROOT/benches/quiet.spice
.include $ROOT/benches/cosim.spice
.include $ROOT/build/synth/bdc_ctrl.spice
.include $ROOT/benches/bdc_chip_gates.spice
.include $ROOT/spice/bdc_top.spice

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vh) v(pd) v(done) i(vh_meter) i(vdd_meter)
+ v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
tran 10n 55.3u 0 10n uic
let power = v(vh)*i(vh_meter) + v(vdd)*i(vdd_meter)
wrdata energy.txt vdd pd done power data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
.endc
.end
