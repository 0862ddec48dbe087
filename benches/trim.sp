lerbridgeadc trim: calibration conversion, its result written to B_OS, then a balanced bridge
.param vbat={vh}
.param vbat2={vh}
.param imbalance=0
.param msel=31
.param cal=1
.param cal2=0
.param b_os=512
.param trim=13
.include $ROOT/benches/second.spice
.include $ROOT/benches/board.spice
* the bench host writes the calibration result to B_OS
.model bdc_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bdc_ctrl_trim.vvp"]
vripple ripple 0 0
.include $ROOT/benches/bdc_chip.spice
.include $ROOT/spice/bdc_top.spice

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(done) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
tran 10n 115.3u 0 100n uic
wrdata two.txt vdd done data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
.endc
.end
