lerbridgeadc offset: calibration conversion with the inputs shorted by CAL and B_OS = 512
.param vbat={vh}
.param imbalance=0.01
.param msel=31
.param cal=1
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
save v(vdd) v(done) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
tran 10n 55.3u 0 100n uic
wrdata convert.txt vdd done data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
.endc
.end
