lerbridgeadc ripple: three-quarter scale clean, then with 50 mVpp 1 MHz square ripple on VDD and VH
.param vbat={vh}
.param vbat2={vh}
.param imbalance=0.0103
.param msel=31
.param cal=0
.param cal2=0
.param b_os=512
.param trim=13
.include $ROOT/benches/second.spice
.include $ROOT/benches/board.spice
.include $ROOT/benches/cosim.spice
.include $ROOT/benches/ripple_source.spice
.include $ROOT/benches/bdc_chip.spice
.include $ROOT/spice/bdc_top.spice

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(done) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9) v(xchip.xtop.spl) v(xchip.trig) v(ripple)
tran 10n 115.3u 0 100n uic
let spl = v(xchip.xtop.spl)
let trig = v(xchip.trig)
wrdata two.txt vdd done data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 spl trig ripple
.endc
.end
