lerbridgeadc powerdown: PD rises 80 ns into the sampling pulse, then VH current with PD high
.param vbat={vh}
.param imbalance=0.0103
.param msel=31
.param cal=0
.param b_os=512
.param trim=13
.param pd_fall=3.318u
.param pd_rise=9.404u
.param pd_fall2=1
.param second_setting=1
.param msel_second={msel}
.param vbat2={vbat}
.param cal2={cal}
.include $ROOT/benches/board.spice
.include $ROOT/benches/cosim.spice
.include $ROOT/benches/bdc_chip.spice
.include $ROOT/spice/bdc_top.spice

* VH recovers from the aborted pulse through a shorted battery resistor, so that no
* decap recharge current is left in the window
vripple ripple 0 0
vrecharge recharge 0 pwl(0 1.2 3u 1.2 3.01u 0 14u 0 14.01u 1.2 19u 1.2 19.01u 0)

.control
save v(vex) i(vh_meter)
tran 10n 42u 0 100n uic
meas tran vex_up when v(vex)=1 rise=1
meas tran vex_down when v(vex)=1 fall=1
meas tran ih_average avg i(vh_meter) from=32u to=42u
let vex_high_ns = (vex_down - vex_up)*1e9
let ih_na = abs(ih_average)*1e9
print vex_high_ns ih_na
.endc
.end
