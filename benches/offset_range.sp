lerbridgeadc offset_range: calibration at one range, then a balanced bridge at another
.param vbat={vh}
.param vbat2={vh}
.param imbalance=0
.param cal=1
.param cal2=0
.param b_os=512
.param trim=13
* calibration at msel, the balanced conversion at the other end of the ranges
.param msel_second={43-msel}
.param pd_fall=3.318u
.param pd_rise=55.7u
.param second_setting=56.2u
.param pd_fall2=63.318u
vrecharge recharge 0 pwl(0 1.2 3u 1.2 3.01u 0 56.7u 0 56.71u 1.2 61.7u 1.2 61.71u 0)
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
