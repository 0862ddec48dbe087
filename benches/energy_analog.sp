lerbridgeadc energy, analog part: one conversion with the controller in Icarus
.param vbat={vh}
.param imbalance=0.0103
.param cal=0
.param b_os=512
.param trim=13
.include $ROOT/benches/single.spice
.include $ROOT/benches/board.spice
.include $ROOT/benches/quiet.spice
.include $ROOT/benches/cosim.spice
.include $ROOT/benches/bdc_chip.spice
.include $ROOT/spice/bdc_top.spice

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vh) v(pd) v(done) i(vh_meter) i(vdd_meter) v(xchip.cmp_out)
+ v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
tran 10n 55.3u 0 100n uic
let power = v(vh)*i(vh_meter) + v(vdd)*i(vdd_meter)
let cmp_out = v(xchip.cmp_out)
wrdata analog.txt vdd pd done power cmp_out data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
.endc
.end
