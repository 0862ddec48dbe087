lerbridgeadc convert: one conversion at three-quarter scale, whole circuit with the controller
.param vbat={vh}
.param imbalance=0.0103
.param cal=0
.param b_os=512
.param trim=13
.include $ROOT/benches/single.spice
.include $ROOT/benches/board.spice
.include $ROOT/benches/quiet.spice
.include $ROOT/benches/cosim.spice
.include $ROOT/benches/probes.spice
.include $ROOT/benches/bdc_chip.spice
.include $ROOT/spice/bdc_top.spice

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vex) v(xchip.xtop.spl) v(xchip.xtop.vdac) v(xchip.xtop.zp) v(xchip.xtop.zn)
+ v(xchip.zrst) v(xchip.cmp_clk) v(done) v(imbalance_probe) v(msel_probe)
+ v(xchip.purge) v(xchip.xtop.xp) v(xchip.xtop.xn) v(xchip.xtop.xdacp.lower) v(xchip.xtop.xdacn.lower)
+ v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
* A 25 ns step limit gave the same code, window, settling and ratio as 10 ns at tt, in 14 %
* less CPU time; the bit cycles' steps are set by their edges.
tran 10n 55.3u 0 100n uic
let spl = v(xchip.xtop.spl)
let vdac = v(xchip.xtop.vdac)
let zp = v(xchip.xtop.zp)
let zn = v(xchip.xtop.zn)
let zrst = v(xchip.zrst)
let cmp_clk = v(xchip.cmp_clk)
let imbalance = v(imbalance_probe)
let msel = v(msel_probe)
let purge = v(xchip.purge)
let xp = v(xchip.xtop.xp)
let xn = v(xchip.xtop.xn)
let lowerp = v(xchip.xtop.xdacp.lower)
let lowern = v(xchip.xtop.xdacn.lower)
wrdata convert.txt vdd vex spl vdac zp zn zrst cmp_clk done imbalance msel
+ purge xp xn lowerp lowern
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
.endc
.end
